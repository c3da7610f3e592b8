* ==============================================================================
* rx_bias.sp  replica tail bias for the CTLE
* ==============================================================================
* A half of the CTLE at one twentieth of its width carries its load resistor
* scaled up twenty times, so that the replica drain sits where the CTLE outputs
* sit. An error amplifier drives nbias until that drain equals 0.679 vdd, which
* holds the CTLE output common mode at 0.679 vdd less the amplifier's 3-5 mV
* error: the load drop tracks vdd and rscale together. The amplifier's tail is
* a resistor, so the loop has no zero-current state and needs no start-up.

.subckt rx_bias nbias vdd vss

* reference divider
R1 vdd vgate {16720*rscale}                      $ vgate at 0.7213 vdd, the Vref code 16 level
R2 vgate vtarget {2540*rscale}                   $ vtarget at 0.679 vdd, the output common mode
R3 vtarget vss {40740*rscale}                    $ 60 kohm in all, 12 uA at tt

* replica half of the CTLE
R4 vdd replica {3520*rscale}                     $ twenty times the 176 ohm CTLE load
N1 replica vgate rsource vss nmos_slvt l=20n nfin=12   $ one twentieth of the 240-fin input device
N2 rsource nbias vss vss nmos_lvt l=20n nfin=10        $ one twentieth of the 200-fin tail

* error amplifier
N3 mirror replica otail vss nmos_lvt l=20n nfin=8      $ 8 fins: weak inversion at 10 uA a side, gain 13-16
N4 nbias vtarget otail vss nmos_lvt l=20n nfin=8       $ matches N3
N5 mirror mirror vdd vdd pmos_lvt l=20n nfin=6         $ 6 fins: mirror level near nbias, small offset
N6 nbias mirror vdd vdd pmos_lvt l=20n nfin=6          $ matches N5
R5 otail vss {10000*rscale}                      $ about 20 uA of tail at tt, no start-up needed

* loop compensation
C1 nbias vss {150e-15*cscale}                    $ dominant pole; settles within 1 mV 6 ns after power-up

* wire loads
Cw_vgate vgate vss {cwire*cscale}
Cw_vtarget vtarget vss {cwire*cscale}
Cw_replica replica vss {cwire*cscale}
Cw_rsource rsource vss {cwire*cscale}
Cw_mirror mirror vss {cwire*cscale}
Cw_otail otail vss {cwire*cscale}
Cw_nbias nbias vss {cwire*cscale}
.ends rx_bias
