* ==============================================================================
* talvo_ldo.spice : analog top of the regulator
* ==============================================================================

.subckt talvo_ldo vin gnd vout en vref pg rst_n

xbias vin gnd en enb bgood pbias nbias talvo_bias
xea   vin gnd en enb bgood vref fb gate vout pbias nbias talvo_ea
xpass vin gate vout gnd fb pg_rise pg_fall talvo_pass
xpg   vin gnd vout en enb bgood vref pg_rise pg_fall pbias pg rst_n talvo_pg

.ends talvo_ldo
