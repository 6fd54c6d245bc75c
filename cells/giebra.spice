* giebra: channel top, analog core with the calibration logic in d_cosim

.subckt giebra VDDA VDDD VSS INP INN OUTP OUTN OUTSP OUTSN IBIAS CLK RST_N CSEN DONE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

Xanalog VDDA VDDD VSS INP INN OUTP OUTN OUTSP OUTSN IBIAS strobe_in trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 half_in rst_buf cmp boost_in csen_in giebra_analog

* logic inputs
Xclk_buf clk_buf CLK VDDD VSS sg13g2_buf_1          $ one bridge input, no fan-out
Xrst_buf rst_buf RST_N VDDD VSS sg13g2_buf_1        $ one bridge input, no fan-out
Xcsen_buf csen_buf CSEN VDDD VSS sg13g2_buf_1       $ one bridge input, no fan-out
Cwclk CLK VSS 5f                                    $ wire
Cwrst RST_N VSS 5f                                  $ wire
Cwcsen CSEN VSS 5f                                  $ wire
Cwcmp cmp VSS 3f                                    $ wire
Ain_bridge [cmp clk_buf rst_buf csen_buf] [cmp_d clk_d rst_n_d csen_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* calibration logic, input {csen, cmp, rst_n, clk}, output {boost, csen_on, done, strobe, half, trim[6:0]}
Acal [csen_d cmp_d rst_n_d clk_d] [boost_d csen_on_d done_d strobe_d half_d trim6_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d]
+ sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/rtl/sar_cal.so" delay=1n

* logic outputs
Aout_bridge [boost_d csen_on_d done_d strobe_d half_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [boost_b csen_on_b done_b strobe_b half_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n

* core drivers
Xstrobe_buf strobe_in strobe_b VDDD VSS sg13g2_buf_1   $ one standard-cell input in the analog top
Xtrim6_buf trim_in6 trim6_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim5_buf trim_in5 trim5_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim4_buf trim_in4 trim4_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim3_buf trim_in3 trim3_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim2_buf trim_in2 trim2_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim1_buf trim_in1 trim1_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xtrim0_buf trim_in0 trim0_b VDDD VSS sg13g2_buf_1      $ two cell inputs, D and DB drivers in the analog top
Xhalf_buf half_in half_b VDDD VSS sg13g2_buf_1        $ two cell inputs, D and DB drivers in the analog top
Xboost_buf boost_in boost_b VDDD VSS sg13g2_buf_1     $ one cell input, the bias switch's buffer in the analog top
Xcsen_on_buf csen_in csen_on_b VDDD VSS sg13g2_buf_1  $ one cell input, the stage's enable buffer in the analog top
Cwstrobe strobe_in VSS 5f                             $ wire
Cwtrim6 trim_in6 VSS 5f                               $ wire
Cwtrim5 trim_in5 VSS 5f                               $ wire
Cwtrim4 trim_in4 VSS 5f                               $ wire
Cwtrim3 trim_in3 VSS 5f                               $ wire
Cwtrim2 trim_in2 VSS 5f                               $ wire
Cwtrim1 trim_in1 VSS 5f                               $ wire
Cwtrim0 trim_in0 VSS 5f                               $ wire
Cwhalf half_in VSS 5f                                 $ wire
Cwboost boost_in VSS 5f                               $ wire
Cwcsen_on csen_in VSS 5f                              $ wire

* pin drivers
Xdone_buf DONE done_b VDDD VSS sg13g2_buf_1          $ test pin, light on-chip load
Xtrim6_pin TRIM6 trim6_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim5_pin TRIM5 trim5_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim4_pin TRIM4 trim4_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim3_pin TRIM3 trim3_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim2_pin TRIM2 trim2_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim1_pin TRIM1 trim1_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load
Xtrim0_pin TRIM0 trim0_b VDDD VSS sg13g2_buf_1       $ test pin, light on-chip load

.ends
