wrdata sample for the measure tests
* ==============================================================================
* wrdata_pulse.sp  ngspice wrdata sample for the measure tests
* ==============================================================================
* Run in this directory with `ngspice -b wrdata_pulse.sp`; it rewrites
* wrdata_pulse.txt. The vector names are typed in mixed case on purpose:
* ngspice keeps them as typed and the reader must lower-case them.
Vin in 0 PULSE(0 0.7 0 10p 10p 50p 125p)
R1 in out 1k
C1 out 0 10f
Vdd supply 0 0.7
R2 supply 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 30p
wrdata wrdata_pulse.txt v(in) V(Out) i(Vdd)
.endc
.end
