* ==============================================================================
* rx_dfe_mux.sp  DFE select mux with a phase latch
* ==============================================================================
* The data inputs are inverted before the select gates so that the select
* path to d is two pass gates and one inverter.

.subckt rx_dfe_mux sp sn sel ck ckb d db vdd vss

* data complements
Nspbp spb sp vdd vdd pmos_lvt l=20n nfin=6  $ 6 fins: drives the output gate through two pass gates
Nspbn spb sp vss vss nmos_lvt l=20n nfin=4  $ 4 fins: pairs with Nspbp
Nsnbp snb sn vdd vdd pmos_lvt l=20n nfin=6  $ matches Nspbp
Nsnbn snb sn vss vss nmos_lvt l=20n nfin=4  $ matches Nspbn

* select complement
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins: selb within 5 ps of sel
Nselbn selb sel vss vss nmos_lvt l=20n nfin=2  $ 2 fins: pairs with Nselbp

* select gates, pickedb = sel ? not sp : not sn
Nmuxpn pickedb sel  spb vss nmos_lvt l=20n nfin=4  $ 4 fins: sel to d within 25 ps at ss
Nmuxpp pickedb selb spb vdd pmos_lvt l=20n nfin=4  $ 4 fins: pairs with Nmuxpn
Nmuxnn pickedb selb snb vss nmos_lvt l=20n nfin=4  $ matches Nmuxpn
Nmuxnp pickedb sel  snb vdd pmos_lvt l=20n nfin=4  $ matches Nmuxpp

* latch gate, transparent while ck is low
Nlatchn heldb ckb pickedb vss nmos_lvt l=20n nfin=4  $ 4 fins: in series with the select gate
Nlatchp heldb ck  pickedb vdd pmos_lvt l=20n nfin=4  $ 4 fins: pairs with Nlatchn

* outputs
Noutp  d  heldb vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: next phase select and retime input
Noutn  d  heldb vss vss nmos_lvt l=20n nfin=6  $ 6 fins: pairs with Noutp
Noutbp db d     vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: complement, lightly loaded
Noutbn db d     vss vss nmos_lvt l=20n nfin=1  $ 1 fin: pairs with Noutbp

* keeper, drives heldb from d while ck is high
Nkeepupper heldb ckb keepp vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak, only holds the level
Nkeepupd   keepp d   vdd   vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak, only holds the level
Nkeeplower heldb ck  keepn vss nmos_lvt l=20n nfin=1  $ 1 fin: weak, only holds the level
Nkeeplowd  keepn d   vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: weak, only holds the level

* wire loads
Cw_spb     spb     vss {cwire*cscale}
Cw_snb     snb     vss {cwire*cscale}
Cw_selb    selb    vss {cwire*cscale}
Cw_pickedb pickedb vss {cwire*cscale}
Cw_heldb   heldb   vss {cwire*cscale}
Cw_keepp   keepp   vss {cwire*cscale}
Cw_keepn   keepn   vss {cwire*cscale}
Cw_d       d       vss {cwire*cscale}
Cw_db      db      vss {cwire*cscale}

.ends rx_dfe_mux
