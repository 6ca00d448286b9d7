talvo model fit, operating point of the amplifier runs

* ==============================================================================
* amp_op.sp : operating point at 5 mA, kept as node guesses for amp.sp
* ==============================================================================

.include amp_circuit.sp

.control
set num_threads=1
set filetype=ascii
op
write amp_op.raw all
.endc

.end
