* demo steps : deck of the datasheet test case

xbias vin 0 en pbias talvo_bias
xpass vin gate vout 0 talvo_pass
.end
