.subckt ota inp inn outp outn vbn vbnc vbpc vcmfb vdd vss

* INPUT PAIR AND TAIL
XMT tail vbn vss vss sg13_lv_nmos w=200u l=0.2u ng=64  $ V* 100 mV at 256 uA, ss 85 C
XM1 drain_n inp tail vss sg13_lv_nmos w=64u l=0.13u ng=32  $ V* 105 mV at 128 uA, Cp about 95 fF
XM2 drain_p inn tail vss sg13_lv_nmos w=64u l=0.13u ng=32

* NMOS CASCODES
XM3 outn gate_n drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16  $ V* 105 mV at 128 uA
XM4 outp gate_p drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16

* PMOS CASCODES AND LOADS
XM5 outn pgate_n load_n vdd sg13_lv_pmos w=128u l=0.13u ng=32  $ V* 110 mV at 128 uA
XM6 outp pgate_p load_p vdd sg13_lv_pmos w=128u l=0.13u ng=32
XM7 load_n vcmfb vdd vdd sg13_lv_pmos w=200u l=0.2u ng=32  $ V* 115 mV, 6.25 um fingers as the bias replicas
XM8 load_p vcmfb vdd vdd sg13_lv_pmos w=200u l=0.2u ng=32

* NMOS CASCODE BOOSTERS
* A common-gate device senses the cascode source and a PMOS mirror (4:1)
* drives the cascode gate against a cascoded sink. vbnc sets the source level.
XBG1 sense_n vbnc drain_n vss sg13_lv_nmos w=4u l=0.13u
XBD1 sense_n sense_n vdd vdd sg13_lv_pmos w=1u l=0.3u  $ narrow mirror puts the sense_n pole well above the loop's crossing
XBM1 gate_n sense_n vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2  $ L kept at 0.3 um for the booster gain
XBC1 gate_n vbnc sink_n vss sg13_lv_nmos w=12.5u l=0.2u ng=4
XBS1 sink_n vbn vss vss sg13_lv_nmos w=12.5u l=0.2u ng=4  $ slews the cascode gate, a sixteenth of the tail
XBCC1 gate_n vss cap_cmim w=8.16u l=8.16u  $ 2 x 100 fF bring the crossing at code 15 down to about 200 MHz
XBCD1 gate_n vss cap_cmim w=8.16u l=8.16u
XBG2 sense_p vbnc drain_p vss sg13_lv_nmos w=4u l=0.13u
XBD2 sense_p sense_p vdd vdd sg13_lv_pmos w=1u l=0.3u
XBM2 gate_p sense_p vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
XBC2 gate_p vbnc sink_p vss sg13_lv_nmos w=12.5u l=0.2u ng=4
XBS2 sink_p vbn vss vss sg13_lv_nmos w=12.5u l=0.2u ng=4
XBCC2 gate_p vss cap_cmim w=8.16u l=8.16u
XBCD2 gate_p vss cap_cmim w=8.16u l=8.16u

* PMOS CASCODE BOOSTERS
* Mirror image of the NMOS boosters. Their pull-up comes from a diode fed by
* the tail bias, not from vcmfb, which would close a positive common-mode loop.
XPG1 psense_n vbpc load_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
XPD1 psense_n psense_n vss vss sg13_lv_nmos w=0.55u l=0.3u  $ narrow mirror raises the psense_n pole; 0.55 um keeps the cascode Vds at ss 85 C
XPM1 pmirror_n psense_n vss vss sg13_lv_nmos w=2u l=0.3u
XPK1 pgate_n vbnc pmirror_n vss sg13_lv_nmos w=8u l=0.13u ng=4  $ cascode adds 4 dB of A0 at ss 85 C
XPC1 pgate_n vbpc psource_n vdd sg13_lv_pmos w=50u l=0.2u ng=8
XPS1 psource_n pbias vdd vdd sg13_lv_pmos w=25u l=0.2u ng=4
XPG2 psense_p vbpc load_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
XPD2 psense_p psense_p vss vss sg13_lv_nmos w=0.55u l=0.3u
XPM2 pmirror_p psense_p vss vss sg13_lv_nmos w=2u l=0.3u
XPK2 pgate_p vbnc pmirror_p vss sg13_lv_nmos w=8u l=0.13u ng=4
XPC2 pgate_p vbpc psource_p vdd sg13_lv_pmos w=50u l=0.2u ng=8
XPS2 psource_p pbias vdd vdd sg13_lv_pmos w=25u l=0.2u ng=4
XPBD pbias pbias vdd vdd sg13_lv_pmos w=12.5u l=0.2u ng=2
XPBC pbias vbnc pbias_sink vss sg13_lv_nmos w=6.25u l=0.2u ng=2
XPBS pbias_sink vbn vss vss sg13_lv_nmos w=6.25u l=0.2u ng=2

.ends ota
