* ==============================================================================
* rx_ctle.sp  source-degenerated CTLE against Vref
* ==============================================================================
* Pad above vref gives out_p above out_n. With cal high the pad is cut off and
* both gates sit at vref, so the output shows the offset alone. The output
* common mode is vdd less the load drop; rx_bias sets the tail current so that
* the drop is a fixed share of vdd at every corner.

.subckt rx_ctle in vref cal out_p out_n nbias vdd vss

* calibration inverter
Ncal_n cal_b cal vss vss nmos_lvt l=20n nfin=2  $ static control, drive not timed
Ncal_p cal_b cal vdd vdd pmos_lvt l=20n nfin=2  $ static control, drive not timed

* series gate, pad to input device, 10 fins a device: gate within 0.6 dB of
* the pad at 8 GHz at ss; the PMOS carries the signal near mid-rail at ss
Nseries_n in cal_b gate vss nmos_slvt l=20n nfin=10
Nseries_p in cal   gate vdd pmos_slvt l=20n nfin=10

* shunt gate, input device to vref, 4 fins a device: gate within 0.35 mV of
* vref at ss with the pad at vddq; off in mission mode, 0.2 fF on the gate
Nshunt_n gate cal   vref vss nmos_slvt l=20n nfin=4
Nshunt_p gate cal_b vref vdd pmos_slvt l=20n nfin=4

* input pair, 240 fins: gm/Id 11.5-13.8 /V, peaking above 6 dB at ss
Ninput_p out_n gate source_p vss nmos_slvt l=20n nfin=240
Ninput_n out_p vref source_n vss nmos_slvt l=20n nfin=240

* degeneration
Rdegeneration source_p source_n {285*rscale}      $ DC gain -1.0 dB at tt, -1.45 dB at ss
Cdegeneration source_p source_n {380e-15*cscale}  $ zero near 1.5 GHz, 7.9 dB peaking at 8 GHz at tt

* tails, 200 fins: vdssat 0.13 V against 0.22 V at rest; mirrored by the
* replica in rx_bias
Ntail_p source_p nbias vss vss nmos_lvt l=20n nfin=200
Ntail_n source_n nbias vss vss nmos_lvt l=20n nfin=200

* loads
Rload_p out_p vdd {176*rscale}  $ output resistance 197 ohm at ss
Rload_n out_n vdd {176*rscale}  $ matches Rload_p

* wire loads
Cw_cal_b    cal_b    vss {cwire*cscale}
Cw_gate     gate     vss {cwire*cscale}
Cw_source_p source_p vss {cwire*cscale}
Cw_source_n source_n vss {cwire*cscale}
Cw_out_p    out_p    vss {cwire*cscale}
Cw_out_n    out_n    vss {cwire*cscale}

.ends rx_ctle
