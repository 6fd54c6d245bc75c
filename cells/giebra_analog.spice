* Giebra analog top: bias, OTA, RC network, trim DAC, comparator, the channel-select stage and
* their logic buffers
.subckt giebra_analog VDDA VDDD VSS INP INN OUTP OUTN OUTSP OUTSN IBIAS STROBE_IN TRIM_IN6 TRIM_IN5
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 HALF_IN RST_N CMP BOOST_IN CSEN_IN
XCORE VDDA VDDD VSS INP INN OUTP OUTN OUTP OUTN OUTSP OUTSN OUTSP OUTSN IBIAS STROBE_IN TRIM_IN6
+ TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 HALF_IN RST_N CMP BOOST_IN CSEN_IN giebra_core
.ends giebra_analog

* Each OTA's outputs (OAP, OAN and OASP, OASN) join their loads, feedback and CMFB sense (OUTP,
* OUTN and OUTSP, OUTSN) only in giebra_analog, so that the loop benches can break the loops there.
.subckt giebra_core VDDA VDDD VSS INP INN OAP OAN OUTP OUTN OASP OASN OUTSP OUTSN IBIAS STROBE_IN
+ TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 HALF_IN RST_N CMP BOOST_IN CSEN_IN

* signal path
XBIAS VDDA VSS IBIAS VBN VBP VOCM BOOST bias
XRC INP INN SUMP SUMN OUTP OUTN VSS rc_network
XOTA VDDA VSS SUMP SUMN OAP OAN OUTP OUTN SENC VBN VBP VOCM XP XN ota

* n-wells of the OTA's bulk-driven devices, as drawn by layout/ota.py
XDW1A SUMP VSS ddnwpsub w=44.7u l=40.52u                     $ XM1A's well, INP side
XDW1B SUMP VSS ddnwpsub w=44.7u l=40.52u                     $ XM1B's well, INP side
XDW2A SUMN VSS ddnwpsub w=44.7u l=40.52u                     $ XM2A's well, INN side
XDW2B SUMN VSS ddnwpsub w=44.7u l=40.52u                     $ XM2B's well, INN side
XDW3 SENC VSS ddnwpsub w=7.56u l=8.64u                       $ XME1's well, sense side
XDW4 VOCM VSS ddnwpsub w=7.56u l=8.64u                       $ XME2's well, reference side

* trim DAC and its switch drivers
XDAC VDDA VSS VBP XP XN D6 D5 D4 D3 D2 D1 D0 D6B D5B D4B D3B D2B D1B D0B HALF HALFB trim_dac
XBD6 D6 TRIM_IN6 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD5 D5 TRIM_IN5 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD4 D4 TRIM_IN4 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD3 D3 TRIM_IN3 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD2 D2 TRIM_IN2 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD1 D1 TRIM_IN1 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBD0 D0 TRIM_IN0 VDDD VSS sg13g2_buf_1                       $ smallest buffer, one DAC switch gate
XBDH HALF HALF_IN VDDD VSS sg13g2_buf_1                      $ smallest buffer, one DAC switch gate
XID6 D6B TRIM_IN6 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID5 D5B TRIM_IN5 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID4 D4B TRIM_IN4 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID3 D3B TRIM_IN3 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID2 D2B TRIM_IN2 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID1 D1B TRIM_IN1 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XID0 D0B TRIM_IN0 VDDD VSS sg13g2_inv_1                      $ smallest inverter, the other switch gate
XIDH HALFB HALF_IN VDDD VSS sg13g2_inv_1                     $ smallest inverter, the other switch gate

* channel-select mode: the first stage's boost, and the stage, which is parked until CSEN_IN
XBCS BOOST BOOST_IN VDDD VSS sg13g2_buf_1                    $ smallest buffer, one switch gate
XBSE STAGE_EN CSEN_IN VDDD VSS sg13g2_buf_1                  $ smallest buffer, two switch gates

* channel-select stage, its input network on OUTP and OUTN whether parked or not
XCSN OUTP OUTN SUMSP SUMSN OUTSP OUTSN VSS cs_network
XOTAS VDDA VSS SUMSP SUMSN OASP OASN OUTSP OUTSN SENSC VBNS VBPS VOCM XSP XSN ota_cs
XBIASS VDDA VSS VBN STAGE_EN VBPS VBNS XSP XSN bias_cs

* n-wells of the stage OTA's bulk-driven devices, estimated from the ota cell's drawn ones with the
* same margin round a quarter of the device
XDWS1A SUMSP VSS ddnwpsub w=27.9u l=23.8u                    $ XM1A's well, INP side
XDWS1B SUMSP VSS ddnwpsub w=27.9u l=23.8u                    $ XM1B's well, INP side
XDWS2A SUMSN VSS ddnwpsub w=27.9u l=23.8u                    $ XM2A's well, INN side
XDWS2B SUMSN VSS ddnwpsub w=27.9u l=23.8u                    $ XM2B's well, INN side
XDWS3 SENSC VSS ddnwpsub w=7.56u l=24.4u                     $ XME1's well, sense side, six finger pitches of 2.62 um longer
XDWS4 VOCM VSS ddnwpsub w=7.56u l=24.4u                      $ XME2's well, reference side, as XDWS3

* comparator, strobe driver and output buffers
XCMP VDDD VSS OUTP OUTN STROBE RST_N Q QB comparator
XBS STROBE STROBE_IN VDDD VSS sg13g2_buf_2                   $ twice the drive for the strobe inverter inside the comparator
XBQ CMP Q VDDD VSS sg13g2_buf_1                              $ one bridge input
XBQB QBLOAD QB VDDD VSS sg13g2_buf_1                         $ matches the load on Q

* wire loads
CW1 STROBE VSS 10f                                           $ wire
CW2 CMP VSS 10f                                              $ wire
CW3 D6 VSS 5f                                                $ wire
CW4 D6B VSS 5f                                               $ wire
CW5 VBP VSS 20f                                              $ wire
CW6 VBN VSS 20f                                              $ wire
CW7 OUTP VSS 15f                                             $ wire
CW8 OUTN VSS 15f                                             $ wire
CW9 QBLOAD VSS 2f                                            $ wire
CW10 OUTSP VSS 15f                                           $ wire
CW11 OUTSN VSS 15f                                           $ wire
CW12 VBPS VSS 10f                                            $ wire
CW13 STAGE_EN VSS 5f                                         $ wire
.ends giebra_core
