* ==============================================================================
* drive.spice : bench source impedances of the regulator pins
* ==============================================================================

.subckt talvo_rail vin_src en_src vin en vref gnd

* the rectified rail: 1 ohm of source resistance into the rectifier's
* storage capacitance, without which VIN is a picosecond node that stalls
* the solver on logic edges
rvin  vin_src  vin  1
cvin  vin      gnd  200p
ren   en_src   en   1k
vvref vref_src gnd  {vref}
rvref vref_src vref 10k

.ends talvo_rail

* the rail and the sequencer's clock
.subckt talvo_drive vin_src en_src vin en vref clk gnd
xrail vin_src en_src vin en vref gnd talvo_rail

* 1 MHz clock with rising edges on whole microseconds
vclk  clk_src  gnd  pulse(0 1.2 0 10n 10n 490n 1u)
rclk  clk_src  clk  1k

.ends talvo_drive
