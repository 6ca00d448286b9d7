* ==============================================================================
* sequencer.spice : wake-up sequencer in co-simulation, READY buffer
* ==============================================================================

.subckt talvo_seq_harness clk rst_n pg ready vout gnd

* bridges into Icarus
aadc [clk rst_n pg] [dclk drst dpg] seq_adc
aseq [dclk drst dpg] [dready] seq_logic
adac [dready] [ready_in] seq_dac

* READY leaves through a kit buffer in the VOUT domain
xbuf ready ready_in vout gnd sg13g2_buf_1

.model seq_adc   adc_bridge(in_low=0.5 in_high=0.7)
.model seq_dac   dac_bridge(out_low=0 out_high=1.2)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/talvo_seq.vvp"]

.ends talvo_seq_harness

* ------------------------------------------------------------------------------
* Power-up variant for the input ramp
* ------------------------------------------------------------------------------

* The sequencer wakes with ready = 1 and count = 8 when VOUT reaches the cells'
* working level, unless rst_n already holds it in reset. That level is read at
* 0.9 V, above rst_n's 0.7 V, because a reset that returns with VOUT would
* otherwise race the deposit and hide a missing reset.
.subckt talvo_seq_powerup_harness clk rst_n pg ready vout gnd

aadc [clk rst_n pg] [dclk drst dpg] seq_adc
apow [vout] [dpowered] seq_powered
aseq [dclk drst dpg dpowered] [dready] seq_logic
adac [dready] [ready_in] seq_dac

xbuf ready ready_in vout gnd sg13g2_buf_1

.model seq_adc     adc_bridge(in_low=0.5 in_high=0.7)
.model seq_powered adc_bridge(in_low=0.8 in_high=0.9)
.model seq_dac     dac_bridge(out_low=0 out_high=1.2)
.model seq_logic   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/talvo_seq_powerup.vvp"]

.ends talvo_seq_powerup_harness
