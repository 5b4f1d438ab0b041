* ============================================================================
* noaci_fb.spice    Input and feedback rppd with the range switch, typed out by typeout.py
* ============================================================================

.subckt noaci_fb inp inn sump sumn outp outn range en vdd vss

* input resistors, 4 units a side
xrinp1  inp    ip1    vss rppd w=2u   l=18.1u $ 2.374 kohm unit; 2 um wide for matching, 9.50 kohm in all
xrinp2  ip1    ip2    vss rppd w=2u   l=18.1u $ Rin unit
xrinp3  ip2    ip3    vss rppd w=2u   l=18.1u $ Rin unit
xrinp4  ip3    sump   vss rppd w=2u   l=18.1u $ Rin unit

xrinn1  inn    in1    vss rppd w=2u   l=18.1u $ same unit as xrinp1
xrinn2  in1    in2    vss rppd w=2u   l=18.1u $ Rin unit
xrinn3  in2    in3    vss rppd w=2u   l=18.1u $ Rin unit
xrinn4  in3    sumn   vss rppd w=2u   l=18.1u $ Rin unit

* feedback resistors, 107 units a side: Rf2 is units 1 to 96 from the summing node,
* Rf1 units 97 to 107 at the output end
xrfp1   sump   fp1    vss rppd w=0.5u l=18.1u $ 9.33 kohm unit; same l as Rin so the head share and ratio track, 0.998 Mohm in all
xrfp2   fp1    fp2    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp3   fp2    fp3    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp4   fp3    fp4    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp5   fp4    fp5    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp6   fp5    fp6    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp7   fp6    fp7    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp8   fp7    fp8    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp9   fp8    fp9    vss rppd w=0.5u l=18.1u $ Rf unit
xrfp10  fp9    fp10   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp11  fp10   fp11   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp12  fp11   fp12   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp13  fp12   fp13   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp14  fp13   fp14   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp15  fp14   fp15   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp16  fp15   fp16   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp17  fp16   fp17   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp18  fp17   fp18   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp19  fp18   fp19   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp20  fp19   fp20   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp21  fp20   fp21   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp22  fp21   fp22   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp23  fp22   fp23   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp24  fp23   fp24   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp25  fp24   fp25   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp26  fp25   fp26   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp27  fp26   fp27   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp28  fp27   fp28   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp29  fp28   fp29   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp30  fp29   fp30   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp31  fp30   fp31   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp32  fp31   fp32   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp33  fp32   fp33   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp34  fp33   fp34   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp35  fp34   fp35   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp36  fp35   fp36   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp37  fp36   fp37   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp38  fp37   fp38   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp39  fp38   fp39   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp40  fp39   fp40   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp41  fp40   fp41   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp42  fp41   fp42   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp43  fp42   fp43   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp44  fp43   fp44   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp45  fp44   fp45   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp46  fp45   fp46   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp47  fp46   fp47   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp48  fp47   fp48   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp49  fp48   fp49   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp50  fp49   fp50   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp51  fp50   fp51   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp52  fp51   fp52   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp53  fp52   fp53   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp54  fp53   fp54   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp55  fp54   fp55   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp56  fp55   fp56   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp57  fp56   fp57   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp58  fp57   fp58   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp59  fp58   fp59   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp60  fp59   fp60   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp61  fp60   fp61   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp62  fp61   fp62   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp63  fp62   fp63   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp64  fp63   fp64   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp65  fp64   fp65   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp66  fp65   fp66   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp67  fp66   fp67   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp68  fp67   fp68   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp69  fp68   fp69   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp70  fp69   fp70   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp71  fp70   fp71   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp72  fp71   fp72   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp73  fp72   fp73   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp74  fp73   fp74   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp75  fp74   fp75   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp76  fp75   fp76   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp77  fp76   fp77   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp78  fp77   fp78   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp79  fp78   fp79   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp80  fp79   fp80   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp81  fp80   fp81   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp82  fp81   fp82   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp83  fp82   fp83   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp84  fp83   fp84   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp85  fp84   fp85   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp86  fp85   fp86   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp87  fp86   fp87   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp88  fp87   fp88   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp89  fp88   fp89   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp90  fp89   fp90   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp91  fp90   fp91   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp92  fp91   fp92   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp93  fp92   fp93   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp94  fp93   fp94   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp95  fp94   fp95   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp96  fp95   fp96   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp97  fp96   fp97   vss rppd w=0.5u l=18.1u $ first Rf1 unit; Rf1 is 11 units, 102.6 kohm, gain 10.3 in range 2
xrfp98  fp97   fp98   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp99  fp98   fp99   vss rppd w=0.5u l=18.1u $ Rf unit
xrfp100 fp99   fp100  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp101 fp100  fp101  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp102 fp101  fp102  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp103 fp102  fp103  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp104 fp103  fp104  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp105 fp104  fp105  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp106 fp105  fp106  vss rppd w=0.5u l=18.1u $ Rf unit
xrfp107 fp106  outn   vss rppd w=0.5u l=18.1u $ Rf unit

xrfn1   sumn   fn1    vss rppd w=0.5u l=18.1u $ same unit as xrfp1
xrfn2   fn1    fn2    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn3   fn2    fn3    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn4   fn3    fn4    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn5   fn4    fn5    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn6   fn5    fn6    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn7   fn6    fn7    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn8   fn7    fn8    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn9   fn8    fn9    vss rppd w=0.5u l=18.1u $ Rf unit
xrfn10  fn9    fn10   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn11  fn10   fn11   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn12  fn11   fn12   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn13  fn12   fn13   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn14  fn13   fn14   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn15  fn14   fn15   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn16  fn15   fn16   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn17  fn16   fn17   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn18  fn17   fn18   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn19  fn18   fn19   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn20  fn19   fn20   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn21  fn20   fn21   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn22  fn21   fn22   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn23  fn22   fn23   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn24  fn23   fn24   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn25  fn24   fn25   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn26  fn25   fn26   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn27  fn26   fn27   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn28  fn27   fn28   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn29  fn28   fn29   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn30  fn29   fn30   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn31  fn30   fn31   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn32  fn31   fn32   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn33  fn32   fn33   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn34  fn33   fn34   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn35  fn34   fn35   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn36  fn35   fn36   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn37  fn36   fn37   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn38  fn37   fn38   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn39  fn38   fn39   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn40  fn39   fn40   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn41  fn40   fn41   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn42  fn41   fn42   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn43  fn42   fn43   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn44  fn43   fn44   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn45  fn44   fn45   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn46  fn45   fn46   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn47  fn46   fn47   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn48  fn47   fn48   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn49  fn48   fn49   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn50  fn49   fn50   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn51  fn50   fn51   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn52  fn51   fn52   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn53  fn52   fn53   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn54  fn53   fn54   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn55  fn54   fn55   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn56  fn55   fn56   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn57  fn56   fn57   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn58  fn57   fn58   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn59  fn58   fn59   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn60  fn59   fn60   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn61  fn60   fn61   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn62  fn61   fn62   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn63  fn62   fn63   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn64  fn63   fn64   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn65  fn64   fn65   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn66  fn65   fn66   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn67  fn66   fn67   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn68  fn67   fn68   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn69  fn68   fn69   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn70  fn69   fn70   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn71  fn70   fn71   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn72  fn71   fn72   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn73  fn72   fn73   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn74  fn73   fn74   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn75  fn74   fn75   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn76  fn75   fn76   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn77  fn76   fn77   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn78  fn77   fn78   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn79  fn78   fn79   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn80  fn79   fn80   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn81  fn80   fn81   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn82  fn81   fn82   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn83  fn82   fn83   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn84  fn83   fn84   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn85  fn84   fn85   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn86  fn85   fn86   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn87  fn86   fn87   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn88  fn87   fn88   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn89  fn88   fn89   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn90  fn89   fn90   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn91  fn90   fn91   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn92  fn91   fn92   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn93  fn92   fn93   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn94  fn93   fn94   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn95  fn94   fn95   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn96  fn95   fn96   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn97  fn96   fn97   vss rppd w=0.5u l=18.1u $ first Rf1 unit; Rf1 is 11 units, 102.6 kohm, gain 10.3 in range 2
xrfn98  fn97   fn98   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn99  fn98   fn99   vss rppd w=0.5u l=18.1u $ Rf unit
xrfn100 fn99   fn100  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn101 fn100  fn101  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn102 fn101  fn102  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn103 fn102  fn103  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn104 fn103  fn104  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn105 fn104  fn105  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn106 fn105  fn106  vss rppd w=0.5u l=18.1u $ Rf unit
xrfn107 fn106  outp   vss rppd w=0.5u l=18.1u $ Rf unit

* range switches across Rf2, both ends near the bridge common mode, so Ron
* does not move with the output swing; Ron adds to Rf1
xswpn   fp96   rsw    sump   vss    sg13_lv_nmos w=12u l=0.13u ng=2             $ Ron with the PMOS 0.31 to 0.52 kohm at tt, 1.25 to 1.73 at slow, 0.15 to 0.20 at fast, bridge at 0.55 to 0.65 V; small to keep sump's capacitance low
xswpp   fp96   rswb   sump   vdd    sg13_lv_pmos w=12u l=0.13u ng=2             $ equal to the NMOS; both see about 0.6 V of gate drive at the bridge common mode
xswnn   fn96   rsw    sumn   vss    sg13_lv_nmos w=12u l=0.13u ng=2             $ same as xswpn
xswnp   fn96   rswb   sumn   vdd    sg13_lv_pmos w=12u l=0.13u ng=2             $ same as xswpp

* range 2 only while en is high, so power-down opens the switch
xnap1   rswb   range  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1              $ static NAND of range and en
xnap2   rswb   en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1              $ same as xnap1
xnan1   rswb   range  nand   vss    sg13_lv_nmos w=1u l=0.13u ng=1              $ series pair, twice the inverter's NMOS
xnan2   nand   en     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1              $ same as xnan1
xinvp   rsw    rswb   vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1              $ static
xinvn   rsw    rswb   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1            $ static

.ends noaci_fb
