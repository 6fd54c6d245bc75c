* Giebra bias: VBN and VBP lines from the 2 uA bench current, VOCM divider

.subckt bias VDDA VSS IBIAS VBN VBP VOCM CSEN

* input diode
XMN1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=16u ng=1 $ NMOS unit, long against the drain dependence
XMN2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=16u ng=1 $ NMOS unit, long against the drain dependence

* IBIAS and VBN are one node, but two ports need an element between them.
* The strap carries only gate current, so VBN equals the diode voltage.
XRS IBIAS VBN VSS rppd w=0.5u l=1u b=0                $ shortest sensible rppd, about 1 kohm

* NMOS to PMOS line
XMN3 VBP VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1     $ NMOS unit, 1 uA mirror copy
XMN4 VBP VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1     $ NMOS unit, 1 uA mirror copy
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2    $ PMOS unit, 1 uA of the 2 uA diode
XMP2 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2    $ PMOS unit, 1 uA of the 2 uA diode

* channel-select mode: a third copy raises every vbp current by half
* The switch sits at the copy's source, so VBN and the second stage never see it. At the drain
* it made the calibration bench about 15 % slower in ngspice.
XMN5 VBP VBN VBPS VSS sg13_lv_nmos w=4u l=16u ng=1    $ NMOS unit, 1 uA more with CSEN high
XMS VBPS CSEN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1   $ switch, gate at VDDD levels, about 1 mV at 1 uA

* line decoupling
XCN VBN VSS cap_cmim w=7u l=7u                        $ 75 fF, minimum recommended side
XCP VBP VDDA cap_cmim w=7u l=7u                       $ 75 fF, minimum recommended side

* common-mode reference
* Each string is two halves of five legs, drawn A B B A so that the ratio is common-centroid.
XR1A VDDA UPPER VSS rppd w=0.5u l=39u b=9             $ 200 kohm in ten 39 um legs, half of the 400 kohm string, 1 uA at 0.8 V
XR1B UPPER VOCM VSS rppd w=0.5u l=39u b=9             $ as XR1A
XR2A VOCM LOWER VSS rppd w=0.5u l=39u b=9             $ as XR1A, so VOCM is VDDA/2
XR2B LOWER VSS VSS rppd w=0.5u l=39u b=9              $ as XR1A
XCO VOCM VSS cap_cmim w=20u l=20u                     $ 0.6 pF, pole near 1.3 MHz with the 200 kohm source

.ends bias
