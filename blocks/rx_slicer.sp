* ==============================================================================
* rx_slicer.sp  StrongARM slicer with charge-kick threshold trim
* ==============================================================================
* Each trim capacitor hangs between an integration node and a plate that
* either rises with riseclk or falls with fallclk when evaluation starts. A
* set bit lifts intp and drops intn, so codes above 128 raise the threshold.
* The plates are always driven, so the step weights do not depend on wire
* load, and the two nodes get equal and opposite kicks at every code.

.subckt rx_slicer inp inn clk c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd vss

* input pair and clocked tail
Ntail   tail clk vss  vss nmos_lvt  l=20n nfin=8  $ 8 fins: 5 mV decided within 70 ps at ss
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
Nfallp fallclk clk     vdd vdd pmos_lvt l=20n nfin=12  $ 12 fins: thirteen plates, edge near 10 ps
Nfalln fallclk clk     vss vss nmos_lvt l=20n nfin=8   $ 8 fins: pairs with Nfallp
Nrisep riseclk fallclk vdd vdd pmos_lvt l=20n nfin=12  $ 12 fins: thirteen plates, edge near 10 ps
Nrisen riseclk fallclk vss vss nmos_lvt l=20n nfin=8   $ 8 fins: pairs with Nrisep

* code complements
Ncode0p codeb0 c0 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode0n codeb0 c0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static
Ncode1p codeb1 c1 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode1n codeb1 c1 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode2p codeb2 c2 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode2n codeb2 c2 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode3p codeb3 c3 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode3n codeb3 c3 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode4p codeb4 c4 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode4n codeb4 c4 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode5p codeb5 c5 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode5n codeb5 c5 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode6p codeb6 c6 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode6n codeb6 c6 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n
Ncode7p codeb7 c7 vdd vdd pmos_lvt l=20n nfin=1  $ as Ncode0p
Ncode7n codeb7 c7 vss vss nmos_lvt l=20n nfin=1  $ as Ncode0n

* trim cells
* Every plate carries the same load (416 aF with its pad) so that all
* plates move with one waveform and the kick of a bit is set by its
* capacitor alone. Bits 6 and 7 are therefore built from two and four whole
* cells. A plate follows riseclk while its rise input is high, else fallclk.

* cells on intp
Ncellp0risen platep0 c0 riseclk vss nmos_lvt l=20n nfin=2  $ 2 fins: plate within 3 ps of its clock
Ncellp0risep platep0 codeb0 riseclk vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate within 3 ps of its clock
Ncellp0falln platep0 codeb0 fallclk vss nmos_lvt l=20n nfin=2  $ 2 fins: plate within 3 ps of its clock
Ncellp0fallp platep0 c0 fallclk vdd pmos_lvt l=20n nfin=2  $ 2 fins: plate within 3 ps of its clock
Ctrimp0 intp platep0 {0.013e-15*cscale}
Cpadp0 platep0 vss {0.403e-15*cscale}
Ncellp1risen platep1 c1 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp1risep platep1 codeb1 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp1falln platep1 codeb1 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp1fallp platep1 c1 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp1 intp platep1 {0.026e-15*cscale}
Cpadp1 platep1 vss {0.39e-15*cscale}
Ncellp2risen platep2 c2 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp2risep platep2 codeb2 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp2falln platep2 codeb2 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp2fallp platep2 c2 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp2 intp platep2 {0.052e-15*cscale}
Cpadp2 platep2 vss {0.364e-15*cscale}
Ncellp3risen platep3 c3 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp3risep platep3 codeb3 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp3falln platep3 codeb3 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp3fallp platep3 c3 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp3 intp platep3 {0.104e-15*cscale}
Cpadp3 platep3 vss {0.312e-15*cscale}
Ncellp4risen platep4 c4 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp4risep platep4 codeb4 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp4falln platep4 codeb4 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp4fallp platep4 c4 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp4 intp platep4 {0.208e-15*cscale}
Cpadp4 platep4 vss {0.208e-15*cscale}
Ncellp5risen platep5 c5 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp5risep platep5 codeb5 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp5falln platep5 codeb5 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp5fallp platep5 c5 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp5 intp platep5 {0.416e-15*cscale}
Ncellp6arisen platep6a c6 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp6arisep platep6a codeb6 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp6afalln platep6a codeb6 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp6afallp platep6a c6 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp6a intp platep6a {0.416e-15*cscale}
Ncellp6brisen platep6b c6 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp6brisep platep6b codeb6 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp6bfalln platep6b codeb6 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp6bfallp platep6b c6 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp6b intp platep6b {0.416e-15*cscale}
Ncellp7arisen platep7a c7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp7arisep platep7a codeb7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp7afalln platep7a codeb7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp7afallp platep7a c7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp7a intp platep7a {0.416e-15*cscale}
Ncellp7brisen platep7b c7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp7brisep platep7b codeb7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp7bfalln platep7b codeb7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp7bfallp platep7b c7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp7b intp platep7b {0.416e-15*cscale}
Ncellp7crisen platep7c c7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp7crisep platep7c codeb7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp7cfalln platep7c codeb7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp7cfallp platep7c c7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp7c intp platep7c {0.416e-15*cscale}
Ncellp7drisen platep7d c7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellp7drisep platep7d codeb7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellp7dfalln platep7d codeb7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellp7dfallp platep7d c7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimp7d intp platep7d {0.416e-15*cscale}
* The unit cell of intp always falls and that of intn always rises, so
* that code 128 rather than 127.5 balances the two nodes.
Ncellpurisen platepu vss riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellpurisep platepu vdd riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellpufalln platepu vdd fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellpufallp platepu vss fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimpu intp platepu {0.013e-15*cscale}
Cpadpu platepu vss {0.403e-15*cscale}

* cells on intn
Ncelln0risen platen0 codeb0 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln0risep platen0 c0 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln0falln platen0 c0 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln0fallp platen0 codeb0 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn0 intn platen0 {0.013e-15*cscale}
Cpadn0 platen0 vss {0.403e-15*cscale}
Ncelln1risen platen1 codeb1 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln1risep platen1 c1 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln1falln platen1 c1 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln1fallp platen1 codeb1 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn1 intn platen1 {0.026e-15*cscale}
Cpadn1 platen1 vss {0.39e-15*cscale}
Ncelln2risen platen2 codeb2 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln2risep platen2 c2 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln2falln platen2 c2 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln2fallp platen2 codeb2 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn2 intn platen2 {0.052e-15*cscale}
Cpadn2 platen2 vss {0.364e-15*cscale}
Ncelln3risen platen3 codeb3 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln3risep platen3 c3 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln3falln platen3 c3 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln3fallp platen3 codeb3 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn3 intn platen3 {0.104e-15*cscale}
Cpadn3 platen3 vss {0.312e-15*cscale}
Ncelln4risen platen4 codeb4 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln4risep platen4 c4 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln4falln platen4 c4 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln4fallp platen4 codeb4 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn4 intn platen4 {0.208e-15*cscale}
Cpadn4 platen4 vss {0.208e-15*cscale}
Ncelln5risen platen5 codeb5 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln5risep platen5 c5 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln5falln platen5 c5 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln5fallp platen5 codeb5 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn5 intn platen5 {0.416e-15*cscale}
Ncelln6arisen platen6a codeb6 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln6arisep platen6a c6 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln6afalln platen6a c6 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln6afallp platen6a codeb6 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn6a intn platen6a {0.416e-15*cscale}
Ncelln6brisen platen6b codeb6 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln6brisep platen6b c6 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln6bfalln platen6b c6 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln6bfallp platen6b codeb6 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn6b intn platen6b {0.416e-15*cscale}
Ncelln7arisen platen7a codeb7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln7arisep platen7a c7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln7afalln platen7a c7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln7afallp platen7a codeb7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn7a intn platen7a {0.416e-15*cscale}
Ncelln7brisen platen7b codeb7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln7brisep platen7b c7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln7bfalln platen7b c7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln7bfallp platen7b codeb7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn7b intn platen7b {0.416e-15*cscale}
Ncelln7crisen platen7c codeb7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln7crisep platen7c c7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln7cfalln platen7c c7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln7cfallp platen7c codeb7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn7c intn platen7c {0.416e-15*cscale}
Ncelln7drisen platen7d codeb7 riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncelln7drisep platen7d c7 riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncelln7dfalln platen7d c7 fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncelln7dfallp platen7d codeb7 fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
Ctrimn7d intn platen7d {0.416e-15*cscale}
Ncellnurisen platenu vdd riseclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0risen
Ncellnurisep platenu vss riseclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0risep
Ncellnufalln platenu vss fallclk vss nmos_lvt l=20n nfin=2  $ as Ncellp0falln
Ncellnufallp platenu vdd fallclk vdd pmos_lvt l=20n nfin=2  $ as Ncellp0fallp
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
Cw_fallclk  fallclk  vss {cwire*cscale}
Cw_riseclk  riseclk  vss {cwire*cscale}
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
