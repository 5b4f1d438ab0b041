* ============================================================================
* noaci_ota.spice    Chopped two-stage OTA with its bias and clocks
* ============================================================================

.subckt noaci_ota sump sumn outp outn vcmfb vbn ph1 ph2 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en vdd vss

* bias and clocks
xbias vdd vss vbn vbp en enb noaci_bias
xclkdrv vdd vss ph1 ph2 en c1 c1b c2 c2b noaci_clkdrv

* first stage
xcore sump sumn fp fn c1 c1b c2 c2b trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vcn vbp enb vdd vss noaci_core
xload1 fp fn dp dn vcmfb vbn vbp vcn vdd vss noaci_load1

* second stage
xoutchop dp dn xp xn c1 c1b c2 c2b vdd vss noaci_outchop
xstage2 xp xn outp outn vbp en enb vdd vss noaci_stage2

* estimated wire loads
xwsp sump vss cparasitic c=20f
xwsn sumn vss cparasitic c=20f
xwdp dp vss cparasitic c=20f
xwdn dn vss cparasitic c=20f
xwxp xp vss cparasitic c=30f
xwxn xn vss cparasitic c=30f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwcm vcmfb vss cparasitic c=20f
xwbn vbn vss cparasitic c=50f
xwbp vbp vss cparasitic c=50f
xwcn vcn vss cparasitic c=50f
xwc1 c1 vss cparasitic c=30f
xwc1b c1b vss cparasitic c=30f
xwc2 c2 vss cparasitic c=30f
xwc2b c2b vss cparasitic c=30f

.ends noaci_ota
