* ============================================================================
* noaci_core.spice    Drawn core, input chopper, pair and trim DAC
* ============================================================================

.subckt noaci_core sump sumn fp fn c1 c1b c2 c2b trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vcn vbp enb vdd vss

xinchop sump sumn gp gn c1 c1b c2 c2b vdd vss noaci_inchop
xpair gp gn fp fn vbn vcn vss noaci_pair
xtrimdac fp fn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp enb vdd vss noaci_trimdac

.ends noaci_core
