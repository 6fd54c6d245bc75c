* comparator: PMOS-input StrongARM latch with NOR SR output latch, on VDDD

.subckt comparator VDDD VSS INP INN STROBE RST_N Q QB

* strobe inverter
XMsip strobe_n STROBE VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2   $ drives the tail gate and four reset gates within 1 ns
XMsin strobe_n STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ half the PMOS width for a balanced edge

* tail and input pair
* The tail is weak on purpose. Its drop lowers the pair's overdrive and raises its gain
* ahead of the latch, which took the offset sigma from 1.8 mV (8u/0.13u tail) to 1.1 mV.
XMtail tail strobe_n VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1        $ sets the pair's overdrive, see above
XMinp mid_p INP tail VDDD sg13_lv_pmos w=16u l=1u ng=4            $ 16 um2 a side, 0.8 mV sigma of delta Vt from the kit's 2.2 mV um
XMinn mid_n INN tail VDDD sg13_lv_pmos w=16u l=1u ng=4            $ 16 um2 a side, 0.8 mV sigma of delta Vt from the kit's 2.2 mV um

* regenerative pair
XMlpp decide_n decide_p mid_p VDDD sg13_lv_pmos w=4u l=0.26u ng=2  $ 1 um2, 2.2 mV sigma before the pair's gain
XMlpn decide_p decide_n mid_n VDDD sg13_lv_pmos w=4u l=0.26u ng=2  $ 1 um2, 2.2 mV sigma before the pair's gain
XMlnp decide_n decide_p VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1      $ 1 um2, 3.9 mV sigma before the pair's gain
XMlnn decide_p decide_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1      $ 1 um2, 3.9 mV sigma before the pair's gain

* reset to VSS while STROBE is low
XMrop decide_p strobe_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ clears the output in well under 0.5 us
XMron decide_n strobe_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ clears the output in well under 0.5 us
XMrmp mid_p strobe_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        $ clears the pair's drain so no charge is left from the last decision
XMrmn mid_n strobe_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        $ clears the pair's drain so no charge is left from the last decision

* output buffers
* Two inverters a side keep the SR latch off the regenerative nodes. Its input load
* depends on the state it holds, which gave 0.26 mV of hysteresis without them.
XMb1pp set_n decide_p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1   $ small, the same load on both sides
XMb1pn set_n decide_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half the PMOS width
XMb1np reset_n decide_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small, the same load on both sides
XMb1nn reset_n decide_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width
XMb2pp set set_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1        $ drives one NOR input
XMb2pn set set_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        $ half the PMOS width
XMb2np reset reset_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1    $ drives one NOR input
XMb2nn reset reset_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ half the PMOS width

* NOR SR latch, holds through reset
XMqpa q_a reset VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1         $ series pair, twice the NMOS width
XMqpb Q QB q_a VDDD sg13_lv_pmos w=2u l=0.13u ng=1                $ series pair, twice the NMOS width
XMqna Q reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            $ light, Q drives one standard-cell input
XMqnb Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               $ light, Q drives one standard-cell input
XMbpa qb_a set VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1          $ series pair, twice the NMOS width
XMbpb QB Q qb_a VDDD sg13_lv_pmos w=2u l=0.13u ng=1               $ series pair, twice the NMOS width
XMbna QB set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1             $ light, QB drives one standard-cell input
XMbnb QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               $ light, QB drives one standard-cell input

* latch clear
* The NOR latch holds whatever it powered up in, and from a symmetric start it resolved on
* mismatch while VDDD was still rising. Holding QB high while RST_N is low gives it a state.
XMclr QB RST_N VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1           $ overrides XMbnb with Q high, for a reset during the search

.ends comparator
