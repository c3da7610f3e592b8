* ==============================================================================
* rx_slicer.sp  StrongARM slicer with charge-kick threshold trim
* ==============================================================================
* Each trim bit has one plate a side, and its capacitor weight is 2^b units of
* 6 aF. A plate rises with riseclk or falls with fallclk when evaluation
* starts. A set bit lifts intp and drops intn, so codes above 128 raise the
* threshold. riseclk passes clk through an always-on transmission gate and
* fallclk inverts it, so rising and falling plates move together and the
* integration nodes see no common-mode kick at any code.

.subckt rx_slicer inp inn clk c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd vss

* input pair and clocked tail
Ntail   tail clk vss  vss nmos_lvt  l=20n nfin=8  $ 8 fins: 5 mV decided within 70 ps at ss
Ninputp intp inp tail vss nmos_slvt l=20n nfin=3  $ 3 fins: kickback within 3 mV at ss
Ninputn intn inn tail vss nmos_slvt l=20n nfin=3  $ matches Ninputp

* The neutralising pair couples each integration node onto the opposite
* input as the input pair's drain-gate capacitance couples it onto its own,
* so that a partner slicer's decision moves the held difference less.
Cneutralp intp inn {0.075e-15*cscale}
Cneutraln intn inp {0.075e-15*cscale}

* cross-coupled latch
Nlatpn latp latn intp vss nmos_lvt l=20n nfin=2  $ 2 fins: regeneration near 8 ps at tt
Nlatnn latn latp intn vss nmos_lvt l=20n nfin=2  $ matches Nlatpn
Nlatpp latp latn vdd  vdd pmos_lvt l=20n nfin=2  $ 2 fins: pairs with Nlatpn
Nlatnp latn latp vdd  vdd pmos_lvt l=20n nfin=2  $ matches Nlatpp

* precharge while clk is low
Nprelatp latp clk vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: latp back to vdd in 30 ps
Nprelatn latn clk vdd vdd pmos_lvt l=20n nfin=2  $ matches Nprelatp
Npreintp intp clk vdd vdd pmos_lvt l=20n nfin=4  $ 4 fins: full reset of the trim load at ss
Npreintn intn clk vdd vdd pmos_lvt l=20n nfin=4  $ matches Npreintp

* set-reset latch, q high when latp falls
* latp and latn drive the lower NMOS of each stack so that their load does
* not depend on the stored state, which would otherwise show as hysteresis.
Nsetp q       latp vdd     vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the mux input
Nsetf q       qb   vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: holding only
Nsett q       qb   qstack  vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nsetb qstack  latp vss     vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nrstp qb      latn vdd     vdd pmos_lvt l=20n nfin=2  $ matches Nsetp
Nrstf qb      q    vdd     vdd pmos_lvt l=20n nfin=1  $ matches Nsetf
Nrstt qb      q    qbstack vss nmos_lvt l=20n nfin=2  $ matches Nsett
Nrstb qbstack latn vss     vss nmos_lvt l=20n nfin=2  $ matches Nsetb

* plate clocks
Nfallp fallclk clk vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: one plate a bit, edge with riseclk
Nfalln fallclk clk vss vss nmos_lvt l=20n nfin=6  $ 6 fins: pairs with Nfallp
Npassn riseclk vdd clk vss nmos_lvt l=20n nfin=8  $ 8 fins: sized with Nfallp, so both plate clocks move together
Npassp riseclk vss clk vdd pmos_lvt l=20n nfin=8  $ matches Npassn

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

* trim plates on intp, rising with a set bit
xplatep0 intp riseclk fallclk c0 codeb0 vdd vss rx_slicer_plate fins=1 trim=6e-18   pad=186e-18
xplatep1 intp riseclk fallclk c1 codeb1 vdd vss rx_slicer_plate fins=1 trim=12e-18  pad=180e-18
xplatep2 intp riseclk fallclk c2 codeb2 vdd vss rx_slicer_plate fins=1 trim=24e-18  pad=168e-18
xplatep3 intp riseclk fallclk c3 codeb3 vdd vss rx_slicer_plate fins=1 trim=48e-18  pad=144e-18
xplatep4 intp riseclk fallclk c4 codeb4 vdd vss rx_slicer_plate fins=1 trim=96e-18  pad=96e-18
xplatep5 intp riseclk fallclk c5 codeb5 vdd vss rx_slicer_plate fins=1 trim=192e-18 pad=0
xplatep6 intp riseclk fallclk c6 codeb6 vdd vss rx_slicer_plate fins=2 trim=384e-18 pad=0
xplatep7 intp riseclk fallclk c7 codeb7 vdd vss rx_slicer_plate fins=4 trim=768e-18 pad=0

* trim plates on intn, falling with a set bit
xplaten0 intn riseclk fallclk codeb0 c0 vdd vss rx_slicer_plate fins=1 trim=6e-18   pad=186e-18
xplaten1 intn riseclk fallclk codeb1 c1 vdd vss rx_slicer_plate fins=1 trim=12e-18  pad=180e-18
xplaten2 intn riseclk fallclk codeb2 c2 vdd vss rx_slicer_plate fins=1 trim=24e-18  pad=168e-18
xplaten3 intn riseclk fallclk codeb3 c3 vdd vss rx_slicer_plate fins=1 trim=48e-18  pad=144e-18
xplaten4 intn riseclk fallclk codeb4 c4 vdd vss rx_slicer_plate fins=1 trim=96e-18  pad=96e-18
xplaten5 intn riseclk fallclk codeb5 c5 vdd vss rx_slicer_plate fins=1 trim=192e-18 pad=0
xplaten6 intn riseclk fallclk codeb6 c6 vdd vss rx_slicer_plate fins=2 trim=384e-18 pad=0
xplaten7 intn riseclk fallclk codeb7 c7 vdd vss rx_slicer_plate fins=4 trim=768e-18 pad=0

* wire loads
Cw_tail    tail    vss {cwire*cscale}
Cw_intp    intp    vss {cwire*cscale}
Cw_intn    intn    vss {cwire*cscale}
Cw_latp    latp    vss {cwire*cscale}
Cw_latn    latn    vss {cwire*cscale}
Cw_q       q       vss {cwire*cscale}
Cw_qb      qb      vss {cwire*cscale}
Cw_qstack  qstack  vss {cwire*cscale}
Cw_qbstack qbstack vss {cwire*cscale}
Cw_fallclk fallclk vss {cwire*cscale}
Cw_riseclk riseclk vss {cwire*cscale}
Cw_codeb0  codeb0  vss {cwire*cscale}
Cw_codeb1  codeb1  vss {cwire*cscale}
Cw_codeb2  codeb2  vss {cwire*cscale}
Cw_codeb3  codeb3  vss {cwire*cscale}
Cw_codeb4  codeb4  vss {cwire*cscale}
Cw_codeb5  codeb5  vss {cwire*cscale}
Cw_codeb6  codeb6  vss {cwire*cscale}
Cw_codeb7  codeb7  vss {cwire*cscale}

.ends rx_slicer

* One trim plate and its capacitor. The plate follows rise while up is high,
* else fall. Every plate carries 192 aF a fin with its pad and wire, so that
* all plates move with one waveform and a bit's kick is set by its capacitor
* alone; the (fins - 1) wire loads keep that true when cwire changes.
.subckt rx_slicer_plate node rise fall up upb vdd vss params: fins=1 trim=6e-18 pad=0
Nrisen plate up  rise vss nmos_lvt l=20n nfin={fins}  $ 1 fin a 192 aF of plate, one time constant for all
Nrisep plate upb rise vdd pmos_lvt l=20n nfin={fins}  $ as Nrisen
Nfalln plate upb fall vss nmos_lvt l=20n nfin={fins}  $ as Nrisen
Nfallp plate up  fall vdd pmos_lvt l=20n nfin={fins}  $ as Nrisen
Ctrim node plate {trim*cscale}
Cpad  plate vss  {(pad + (fins - 1)*cwire)*cscale}
Cw_plate plate vss {cwire*cscale}
.ends rx_slicer_plate
