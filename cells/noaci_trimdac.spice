* ============================================================================
* noaci_trimdac.spice    Sign-magnitude unit-cell trim DAC, typed out by typeout.py
* ============================================================================

.subckt noaci_trimdac fp fn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp enb vdd vss

* reference, 16 units
* vdac holds the gates of all units, tens of pF. Its time constant after power-up is
* that capacitance over the reference units' gm, so 16 units at 31 nA each settle it
* four times faster than 4 did (22 us at tt, 126 us to half an LSB at full code).
xptat    vdac   vbp    vdd    vdd    sg13_lv_pmos w=2u l=4.5u ng=1                 $ 0.35 uA off the bias unit, 70% of the reference; 9 um^2 and long l as the 1u/9.5u of 4 units
xref0    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref1    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref2    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref3    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref4    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref5    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref6    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref7    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref8    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref9    vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref10   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref11   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref12   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref13   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref14   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits
xref15   vdac   vdd    vdd    vss    vdac   vss  noaci_dacunit                     $ diode unit, the same cell as the bits

* Vgs share
* The pair's gm per ampere falls as temperature rises, so a reference that only
* follows the bias current gives an LSB 6% low at slow and 11% high at fast.
* A third of the reference is therefore the Vgs of xsense over rppd, which falls
* with temperature and with the fast process.
xfeed    sense  vbp    vdd    vdd    sg13_lv_pmos w=1u l=2u ng=1                   $ about 0.4 uA into xsense
xsense   sense  vgs    vss    vss    sg13_lv_nmos w=1u l=2u ng=1                   $ 0.27 V at tt, falling 0.43 mV per degree
xfollow  mirror sense  vgs    vss    sg13_lv_nmos w=2u l=1u ng=1                   $ holds the Vgs of xsense across xvgsres
xvgsres  vgs    vss    vss           rppd w=0.5u l=1750u                           $ about 0.9 Mohm, 0.3 uA; rppd like the bias resistor, so both scale alike
xcomp    sense  vss                  cap_cmim w=15u l=15u                          $ 0.34 pF, dominant pole of the xsense loop; 10 um left 6% overshoot at fast
xmirror  mirror mirror vdd    vdd    sg13_lv_pmos w=1u l=2u ng=1 m=2               $ two units take the Vgs current
xshare1  vdac   mirror vdd    vdd    sg13_lv_pmos w=1u l=2u ng=1                   $ one unit takes half of the Vgs current, 0.15 uA

* power-up kick
xkup     kick   vbp    vdd    vdd    sg13_lv_pmos w=0.3u l=20u ng=1                $ a few nA, lifts kick while vdac is low
xksense  kick   vdac   vss    vss    sg13_lv_nmos w=1u l=10u ng=1                  $ outruns xkup once vdac nears its final value, so kick falls
xkick    vdd    kick   vdac   vss    sg13_lv_nmos w=1u l=0.5u ng=1                 $ charges the unit gates at power-up, off once running

* power-down holds
* With en low vbp sits at vdd, and sense and vdac would fall only by subthreshold
* current. vdac at vss turns every unit sink off, so the dump path needs no switch.
xhsense  sense  enb    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ 0.2 nA off at fast and 70 C, where l=0.5u leaks about 3 nA
xhvdac   vdac   enb    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ same as xhsense, vdac below 50 mV within 0.1 us of en falling
xhkick   kick   enb    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ same as xhsense, holds xkick's gate once xkup and xksense are off

* bit complements
xinvp0   trim0b trim0  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn0   trim0b trim0  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp1   trim1b trim1  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn1   trim1b trim1  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp2   trim2b trim2  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn2   trim2b trim2  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp3   trim3b trim3  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn3   trim3b trim3  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp4   trim4b trim4  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn4   trim4b trim4  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp5   trim5b trim5  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn5   trim5b trim5  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp6   trim6b trim6  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn6   trim6b trim6  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static
xinvp7   trim7b trim7  vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1                $ static
xinvn7   trim7b trim7  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1              $ static

* antenna diodes
* trim0 to trim2 reach only gates and run as Metal3 buses through every row of the
* unit array; the kit's cumulative antenna ratio was 532, 346 and 211 against 200.
* A kit dantenna (substrate, then the N+ cathode) on each makes them diode-protected.
xant0    vss    trim0                dantenna w=0.78u l=0.78u                      $ reverse-biased at either code level, under the bit's pad
xant1    vss    trim1                dantenna w=0.78u l=0.78u                      $ reverse-biased at either code level, under the bit's pad
xant2    vss    trim2                dantenna w=0.78u l=0.78u                      $ reverse-biased at either code level, under the bit's pad

* sign steering
xsp      fp     trim7  sum    vdd    sg13_lv_pmos w=2u l=0.5u ng=1                 $ on at trim7 low, positive code sinks at fp
xsn      fn     trim7b sum    vdd    sg13_lv_pmos w=2u l=0.5u ng=1                 $ on at trim7 high, negative code sinks at fn

* bit 0, 1 unit
xb0u0    sum    vdd    trim0  trim0b vdac   vss  noaci_dacunit

* bit 1, 2 units
xb1u0    sum    vdd    trim1  trim1b vdac   vss  noaci_dacunit
xb1u1    sum    vdd    trim1  trim1b vdac   vss  noaci_dacunit

* bit 2, 4 units
xb2u0    sum    vdd    trim2  trim2b vdac   vss  noaci_dacunit
xb2u1    sum    vdd    trim2  trim2b vdac   vss  noaci_dacunit
xb2u2    sum    vdd    trim2  trim2b vdac   vss  noaci_dacunit
xb2u3    sum    vdd    trim2  trim2b vdac   vss  noaci_dacunit

* bit 3, 8 units
xb3u0    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u1    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u2    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u3    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u4    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u5    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u6    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit
xb3u7    sum    vdd    trim3  trim3b vdac   vss  noaci_dacunit

* bit 4, 16 units
xb4u0    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u1    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u2    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u3    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u4    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u5    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u6    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u7    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u8    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u9    sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u10   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u11   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u12   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u13   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u14   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit
xb4u15   sum    vdd    trim4  trim4b vdac   vss  noaci_dacunit

* bit 5, 32 units
xb5u0    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u1    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u2    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u3    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u4    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u5    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u6    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u7    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u8    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u9    sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u10   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u11   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u12   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u13   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u14   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u15   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u16   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u17   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u18   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u19   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u20   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u21   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u22   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u23   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u24   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u25   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u26   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u27   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u28   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u29   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u30   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit
xb5u31   sum    vdd    trim5  trim5b vdac   vss  noaci_dacunit

* bit 6, 64 units
xb6u0    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u1    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u2    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u3    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u4    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u5    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u6    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u7    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u8    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u9    sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u10   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u11   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u12   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u13   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u14   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u15   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u16   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u17   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u18   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u19   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u20   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u21   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u22   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u23   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u24   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u25   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u26   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u27   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u28   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u29   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u30   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u31   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u32   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u33   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u34   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u35   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u36   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u37   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u38   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u39   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u40   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u41   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u42   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u43   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u44   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u45   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u46   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u47   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u48   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u49   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u50   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u51   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u52   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u53   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u54   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u55   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u56   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u57   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u58   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u59   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u60   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u61   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u62   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit
xb6u63   sum    vdd    trim6  trim6b vdac   vss  noaci_dacunit

.ends noaci_trimdac
