* ==============================================================================
* rx_slicer.sp  StrongARM slicer with charge-kick threshold trim
* ==============================================================================
* Each trim capacitor hangs between an integration node and a plate that is
* switched, at the start of evaluation, either up with clkup or down with
* clkb. A set bit lifts intp and drops intn, so codes above 128 raise the
* threshold. The plates are always driven, so the step weights do not depend
* on wire load, and the kicks cancel in common mode at every code.

.subckt rx_slicer inp inn clk c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd vss

* input pair and clocked tail
Ntail   tail clk vss  vss nmos_lvt  l=20n nfin=8  $ 8 fins: 5 mV decided in 65 ps at ss
Ninputp intp inp tail vss nmos_slvt l=20n nfin=4  $ 4 fins: full current at a 0.45 V common mode
Ninputn intn inn tail vss nmos_slvt l=20n nfin=4  $ matches Ninputp

* cross-coupled latch
Nlatpn latp latn intp vss nmos_lvt l=20n nfin=2  $ 2 fins: regeneration near 8 ps at tt
Nlatnn latn latp intn vss nmos_lvt l=20n nfin=2  $ matches Nlatpn
Nlatpp latp latn vdd  vdd pmos_lvt l=20n nfin=2  $ 2 fins: pairs with Nlatpn
Nlatnp latn latp vdd  vdd pmos_lvt l=20n nfin=2  $ matches Nlatpp

* precharge while clk is low
Nprelatp latp clk vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: latp back to vdd in 30 ps
Nprelatn latn clk vdd vdd pmos_lvt l=20n nfin=2  $ matches Nprelatp
Npreintp intp clk vdd vdd pmos_lvt l=20n nfin=4  $ 4 fins: full reset of 4 fF at ss
Npreintn intn clk vdd vdd pmos_lvt l=20n nfin=4  $ matches Npreintp

* set-reset latch, q high when latp falls
* latp and latn drive the lower NMOS of each stack so that their load does
* not depend on the stored state, which would otherwise show as hysteresis.
Nsetp q      latp vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the mux input
Nsetf q      qb   vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: holding only
Nsett q      qb   qstack vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nsetb qstack latp vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nrstp qb      latn vdd     vdd pmos_lvt l=20n nfin=2  $ matches Nsetp
Nrstf qb      q    vdd     vdd pmos_lvt l=20n nfin=1  $ matches Nsetf
Nrstt qb      q    qbstack vss nmos_lvt l=20n nfin=2  $ matches Nsett
Nrstb qbstack latn vss     vss nmos_lvt l=20n nfin=2  $ matches Nsetb

* plate clocks
Nclkbp  clkb  clk  vdd vdd pmos_lvt l=20n nfin=12  $ 12 fins: thirteen plates, edge near 10 ps
Nclkbn  clkb  clk  vss vss nmos_lvt l=20n nfin=8   $ 8 fins: pairs with Nclkbp
Nclkupp clkup clkb vdd vdd pmos_lvt l=20n nfin=12  $ 12 fins: thirteen plates, edge near 10 ps
Nclkupn clkup clkb vss vss nmos_lvt l=20n nfin=8   $ 8 fins: pairs with Nclkupp

* code complements
Ncode0p codeb0 c0 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode0n codeb0 c0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode1p codeb1 c1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode1n codeb1 c1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode2p codeb2 c2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode2n codeb2 c2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode3p codeb3 c3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode3n codeb3 c3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode4p codeb4 c4 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode4n codeb4 c4 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode5p codeb5 c5 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode5n codeb5 c5 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode6p codeb6 c6 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode6n codeb6 c6 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode7p codeb7 c7 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode7n codeb7 c7 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static

* trim cells
* Every cell has the same plate load (416 aF with its pad), so that all
* plates move with one waveform and the kick of a bit is set by its
* capacitor alone. Bits 6 and 7 are therefore made of two and four whole
* cells. A cell pair of two gates passes clkup when its up input is high
* and clkb when it is low.
* cells on intp
Np0un platep0 c0   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np0up platep0 codeb0 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np0dn platep0 codeb0 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np0dp platep0 c0   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp0 intp platep0 {0.013e-15*cscale}
Cpadp0 platep0 vss {0.403e-15*cscale}
Np1un platep1 c1   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np1up platep1 codeb1 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np1dn platep1 codeb1 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np1dp platep1 c1   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp1 intp platep1 {0.026e-15*cscale}
Cpadp1 platep1 vss {0.39e-15*cscale}
Np2un platep2 c2   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np2up platep2 codeb2 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np2dn platep2 codeb2 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np2dp platep2 c2   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp2 intp platep2 {0.052e-15*cscale}
Cpadp2 platep2 vss {0.364e-15*cscale}
Np3un platep3 c3   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np3up platep3 codeb3 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np3dn platep3 codeb3 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np3dp platep3 c3   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp3 intp platep3 {0.104e-15*cscale}
Cpadp3 platep3 vss {0.312e-15*cscale}
Np4un platep4 c4   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np4up platep4 codeb4 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np4dn platep4 codeb4 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np4dp platep4 c4   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp4 intp platep4 {0.208e-15*cscale}
Cpadp4 platep4 vss {0.208e-15*cscale}
Np5un platep5 c5   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np5up platep5 codeb5 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np5dn platep5 codeb5 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np5dp platep5 c5   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp5 intp platep5 {0.416e-15*cscale}
Np6aun platep6a c6   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6aup platep6a codeb6 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6adn platep6a codeb6 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6adp platep6a c6   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp6a intp platep6a {0.416e-15*cscale}
Np6bun platep6b c6   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6bup platep6b codeb6 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6bdn platep6b codeb6 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np6bdp platep6b c6   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp6b intp platep6b {0.416e-15*cscale}
Np7aun platep7a c7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7aup platep7a codeb7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7adn platep7a codeb7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7adp platep7a c7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp7a intp platep7a {0.416e-15*cscale}
Np7bun platep7b c7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7bup platep7b codeb7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7bdn platep7b codeb7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7bdp platep7b c7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp7b intp platep7b {0.416e-15*cscale}
Np7cun platep7c c7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7cup platep7c codeb7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7cdn platep7c codeb7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7cdp platep7c c7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp7c intp platep7c {0.416e-15*cscale}
Np7dun platep7d c7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7dup platep7d codeb7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7ddn platep7d codeb7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Np7ddp platep7d c7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimp7d intp platep7d {0.416e-15*cscale}
* The unit cell of intp always falls and that of intn always rises, so
* that code 128 rather than 127.5 balances the two nodes.
Npuun platepu vss   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Npuup platepu vdd clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Npudn platepu vdd clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Npudp platepu vss   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimpu intp platepu {0.013e-15*cscale}
Cpadpu platepu vss {0.403e-15*cscale}

* cells on intn
Nn0un platen0 codeb0   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn0up platen0 c0 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn0dn platen0 c0 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn0dp platen0 codeb0   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn0 intn platen0 {0.013e-15*cscale}
Cpadn0 platen0 vss {0.403e-15*cscale}
Nn1un platen1 codeb1   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn1up platen1 c1 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn1dn platen1 c1 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn1dp platen1 codeb1   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn1 intn platen1 {0.026e-15*cscale}
Cpadn1 platen1 vss {0.39e-15*cscale}
Nn2un platen2 codeb2   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn2up platen2 c2 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn2dn platen2 c2 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn2dp platen2 codeb2   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn2 intn platen2 {0.052e-15*cscale}
Cpadn2 platen2 vss {0.364e-15*cscale}
Nn3un platen3 codeb3   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn3up platen3 c3 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn3dn platen3 c3 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn3dp platen3 codeb3   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn3 intn platen3 {0.104e-15*cscale}
Cpadn3 platen3 vss {0.312e-15*cscale}
Nn4un platen4 codeb4   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn4up platen4 c4 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn4dn platen4 c4 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn4dp platen4 codeb4   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn4 intn platen4 {0.208e-15*cscale}
Cpadn4 platen4 vss {0.208e-15*cscale}
Nn5un platen5 codeb5   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn5up platen5 c5 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn5dn platen5 c5 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn5dp platen5 codeb5   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn5 intn platen5 {0.416e-15*cscale}
Nn6aun platen6a codeb6   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6aup platen6a c6 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6adn platen6a c6 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6adp platen6a codeb6   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn6a intn platen6a {0.416e-15*cscale}
Nn6bun platen6b codeb6   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6bup platen6b c6 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6bdn platen6b c6 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn6bdp platen6b codeb6   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn6b intn platen6b {0.416e-15*cscale}
Nn7aun platen7a codeb7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7aup platen7a c7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7adn platen7a c7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7adp platen7a codeb7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn7a intn platen7a {0.416e-15*cscale}
Nn7bun platen7b codeb7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7bup platen7b c7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7bdn platen7b c7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7bdp platen7b codeb7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn7b intn platen7b {0.416e-15*cscale}
Nn7cun platen7c codeb7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7cup platen7c c7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7cdn platen7c c7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7cdp platen7c codeb7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn7c intn platen7c {0.416e-15*cscale}
Nn7dun platen7d codeb7   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7dup platen7d c7 clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7ddn platen7d c7 clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nn7ddp platen7d codeb7   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimn7d intn platen7d {0.416e-15*cscale}
Nnuun platenu vdd   clkup vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nnuup platenu vss clkup vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nnudn platenu vss clkb  vss nmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Nnudp platenu vdd   clkb  vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate follows its clock within 3 ps
Ctrimnu intn platenu {0.013e-15*cscale}
Cpadnu platenu vss {0.403e-15*cscale}

* wire loads
Cw_tail     tail     vss {cwire*cscale}
Cw_intp     intp     vss {cwire*cscale}
Cw_intn     intn     vss {cwire*cscale}
Cw_latp     latp     vss {cwire*cscale}
Cw_latn     latn     vss {cwire*cscale}
Cw_q        q        vss {cwire*cscale}
Cw_qb       qb       vss {cwire*cscale}
Cw_qstack   qstack   vss {cwire*cscale}
Cw_qbstack  qbstack  vss {cwire*cscale}
Cw_clkb     clkb     vss {cwire*cscale}
Cw_clkup    clkup    vss {cwire*cscale}
Cw_codeb0   codeb0   vss {cwire*cscale}
Cw_codeb1   codeb1   vss {cwire*cscale}
Cw_codeb2   codeb2   vss {cwire*cscale}
Cw_codeb3   codeb3   vss {cwire*cscale}
Cw_codeb4   codeb4   vss {cwire*cscale}
Cw_codeb5   codeb5   vss {cwire*cscale}
Cw_codeb6   codeb6   vss {cwire*cscale}
Cw_codeb7   codeb7   vss {cwire*cscale}
Cw_platep0  platep0  vss {cwire*cscale}
Cw_platep1  platep1  vss {cwire*cscale}
Cw_platep2  platep2  vss {cwire*cscale}
Cw_platep3  platep3  vss {cwire*cscale}
Cw_platep4  platep4  vss {cwire*cscale}
Cw_platep5  platep5  vss {cwire*cscale}
Cw_platep6a platep6a vss {cwire*cscale}
Cw_platep6b platep6b vss {cwire*cscale}
Cw_platep7a platep7a vss {cwire*cscale}
Cw_platep7b platep7b vss {cwire*cscale}
Cw_platep7c platep7c vss {cwire*cscale}
Cw_platep7d platep7d vss {cwire*cscale}
Cw_platepu  platepu  vss {cwire*cscale}
Cw_platen0  platen0  vss {cwire*cscale}
Cw_platen1  platen1  vss {cwire*cscale}
Cw_platen2  platen2  vss {cwire*cscale}
Cw_platen3  platen3  vss {cwire*cscale}
Cw_platen4  platen4  vss {cwire*cscale}
Cw_platen5  platen5  vss {cwire*cscale}
Cw_platen6a platen6a vss {cwire*cscale}
Cw_platen6b platen6b vss {cwire*cscale}
Cw_platen7a platen7a vss {cwire*cscale}
Cw_platen7b platen7b vss {cwire*cscale}
Cw_platen7c platen7c vss {cwire*cscale}
Cw_platen7d platen7d vss {cwire*cscale}
Cw_platenu  platenu  vss {cwire*cscale}

.ends rx_slicer
