* ==============================================================================
* rx_ctle.sp  source-degenerated CTLE against Vref
* ==============================================================================
* Pad above vref gives outp above outn. With cal high the pad is cut off and
* both gates sit at vref, so the output shows the offset alone. The output
* common mode is vdd less the load drop; rx_bias sets the tail current so that
* the drop is a fixed share of vdd at every corner.

.subckt rx_ctle in vref cal outp outn nbias vdd vss

* calibration inverter
N1 calb cal vss vss nmos_lvt l=20n nfin=2        $ static control, minimum drive
N2 calb cal vdd vdd pmos_lvt l=20n nfin=2        $ static control, minimum drive

* series gate, pad to input device
N3 in calb gate vss nmos_slvt l=20n nfin=10      $ 10 fins: gate within 0.6 dB of the pad at 8 GHz at ss
N4 in cal gate vdd pmos_slvt l=20n nfin=10       $ matches N3; carries the signal near mid-rail at ss

* shunt gate, input device to vref
N5 gate cal vref vss nmos_slvt l=20n nfin=4      $ 4 fins: gate within 0.35 mV of vref at ss, pad at vddq
N6 gate calb vref vdd pmos_slvt l=20n nfin=4     $ matches N5; off in mission mode, 0.2 fF on the gate

* input pair
N7 outn gate sp vss nmos_slvt l=20n nfin=240     $ 240 fins: gm/Id 11.5-13.8 /V, peaking above 6 dB at ss
N8 outp vref sn vss nmos_slvt l=20n nfin=240     $ matches N7

* degeneration
Rs sp sn {285*rscale}                            $ DC gain -1.0 dB at tt, -1.45 dB at ss
Cs sp sn {380e-15*cscale}                        $ zero near 1.5 GHz, 7.9 dB of peaking at 8 GHz at tt

* tails
N9 sp nbias vss vss nmos_lvt l=20n nfin=200      $ 200 fins: vdssat 0.13 V against 0.22 V at rest
N10 sn nbias vss vss nmos_lvt l=20n nfin=200     $ matches N9, mirrored by the replica in rx_bias

* loads
Rp outp vdd {176*rscale}                         $ output resistance 197 ohm at ss
Rn outn vdd {176*rscale}                         $ matches Rp

* wire loads
Cw_calb calb vss {cwire*cscale}
Cw_gate gate vss {cwire*cscale}
Cw_sp sp vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
.ends rx_ctle
