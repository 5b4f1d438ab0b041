* ============================================================================
* pair_margin.spice    Pair, tail cascode and tail margin from replica devices
* ============================================================================

.param vin=0 vcmin=0.55

vdd vdd 0 {vdd}

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock held in phase 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

* Sign-off renumbers the devices inside cells, so replicas held at the pair's
* and tail's terminal voltages report vdss. Keep them sized as in noaci_pair.
* The core is extracted flat, where the pair's tail node is xpair_tail and the
* node between the tail's cascode and its sinks xpair_tsink.
egp   rgp   0 xdut.xota.xcore.gp         0 1
egn   rgn   0 xdut.xota.xcore.gn         0 1
efp   rfp   0 xdut.xota.fp               0 1
efn   rfn   0 xdut.xota.fn               0 1
etail rtail 0 xdut.xota.xcore.xpair_tail 0 1
etsink rtsink 0 xdut.xota.xcore.xpair_tsink 0 1
evbn  rvbn  0 xdut.vbn                   0 1
evcn  rvcn  0 xdut.xota.vcn              0 1
xrp   rfp   rgp   rtail 0  sg13_lv_nmos w=200u l=1u ng=20
xrn   rfn   rgn   rtail 0  sg13_lv_nmos w=200u l=1u ng=20
xrc   rtail rvcn  rtsink 0 sg13_lv_nmos w=4u l=1u ng=1 m=12
xrt   rtsink rvbn 0     0  sg13_lv_nmos w=4u l=1u ng=1 m=9

.control
op
let pair_p = v(rfp) - v(rtail) - @n.xrp.nsg13_lv_nmos[vdss]
let pair_n = v(rfn) - v(rtail) - @n.xrn.nsg13_lv_nmos[vdss]
let cascode = v(rtail) - v(rtsink) - @n.xrc.nsg13_lv_nmos[vdss]
let tail = v(rtsink) - @n.xrt.nsg13_lv_nmos[vdss]
let margin_mv = 1000 * min(min(pair_p, pair_n), min(cascode, tail))
print pair_p pair_n cascode tail
print margin_mv
.endc
