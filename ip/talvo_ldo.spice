* ==============================================================================
* talvo_ldo.spice : analog top of the regulator
* ==============================================================================

.subckt talvo_ldo vin gnd vout en vref pg rst_n

* The amplifier comes last. ngspice draws mismatch in netlist order, so the
* bias, divider and comparator of a sample then match the power-good bench's.
xbias vin gnd en enb bgood pbias nbias talvo_bias
xpass vin gate vout gnd fb pg_rise pg_fall clamp pbias talvo_pass
xpg   vin gnd vout en enb bgood vref pg_rise pg_fall pbias pg rst_n talvo_pg
xea   vin gnd en enb bgood vref fb gate vout pbias nbias clamp talvo_ea

.ends talvo_ldo
