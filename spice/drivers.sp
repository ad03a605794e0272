* GATES
.subckt drivers_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum fast gate
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u    $ 2x for the hole mobility
.ends drivers_inv

.subckt drivers_buf a y vdd vss
XMN1 an a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP1 an a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2 y an vss vss sg13_lv_nmos w=1.5u l=0.13u  $ fanout of 3 to about 30 fF of gates
XMP2 y an vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends drivers_buf

.subckt drivers_nand2 a b y vdd vss
XMN1 y a mid vss sg13_lv_nmos w=1u l=0.13u  $ stacked, twice the inverter width
XMN2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
XMP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends drivers_nand2

.subckt drivers_nor2 a b y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP1 y a mid vdd sg13_lv_pmos w=2u l=0.13u  $ stacked, twice the inverter width
XMP2 mid b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends drivers_nor2

.subckt drivers_nand3 a b c y vdd vss
XMN1 y a m1 vss sg13_lv_nmos w=1.5u l=0.13u  $ stacked three high
XMN2 m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u
XMN3 m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u
XMP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends drivers_nand3

.subckt drivers_nand2_drive a b y vdd vss
XMN1 y a mid vss sg13_lv_nmos w=2u l=0.13u  $ phi1 drives about 40 fF of enables
XMN2 mid b vss vss sg13_lv_nmos w=2u l=0.13u
XMP1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends drivers_nand2_drive

.subckt drivers_and2 a b y vdd vss
X1 a b yn vdd vss drivers_nand2
X2 yn y vdd vss drivers_buf_inv
.ends drivers_and2

.subckt drivers_and3 a b c y vdd vss
X1 a b c yn vdd vss drivers_nand3
X2 yn y vdd vss drivers_buf_inv
.ends drivers_and3

.subckt drivers_buf_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u  $ drives up to 20 fF of enables
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends drivers_buf_inv

.subckt drivers l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ hi hi_n lo lo_n s_res s_sen s_cf s_top s_flip s_short s_prep s_pren s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b cmp_clk
+ sns_rst sns_clk sns_pol sns_en b_en b_msel b_t1 b_t2 b_t3 b_t4 b_t5 b_t6 b_t7 b_t8 b_t9 b_t10 b_t11 b_t12 b_t13 b_t14 b_t15 vdd vss

* INPUT INVERTERS
* the logic inputs feed gates only, and every switch sits behind at least one gate
XIPH l_ph1 ab vdd vss drivers_inv
XICAL l_cal calb vdd vss drivers_inv
XIPOL l_pol polb vdd vss drivers_inv
XIMS l_msel mselb vdd vss drivers_inv

* NON-OVERLAP
* phi1e falls with the clock, phi1 once both comparators have decided, phi2 after phi1 has fallen
XN1 ab p2d p1x vdd vss drivers_nor2
XD10 p1x p1a vdd vss drivers_inv
XD11 p1a p1b vdd vss drivers_inv
XD12 p1b p1c vdd vss drivers_inv
XD16 p1c p1f vdd vss drivers_inv
XD17 p1f p1g vdd vss drivers_inv
* The input switches stay closed until both comparators have decided, so the bottom plates stay on the
* input while the comparators regenerate. Opened at the strobe, they dropped the plates' common mode by
* 0.33 V and the comparators read 59 mV of a 110 mV input. phi2 follows, so a late decision only delays
* the start of settling.
XD13 p1g decided s_cf vdd vss drivers_nand2_drive
XW1 hi hi_n hi_open vdd vss drivers_nor2
XW2 lo lo_n lo_open vdd vss drivers_nor2
XW3 hi_open lo_open decided vdd vss drivers_nor2
XD14 s_cf p1e vdd vss drivers_inv
XD15 p1e p1d vdd vss drivers_inv
XE1 l_ph1 p1x phi1e vdd vss drivers_and2
XN2 l_ph1 p1d p2x vdd vss drivers_nor2
XD20 p2x p2a vdd vss drivers_inv
XD21 p2a s_flip vdd vss drivers_buf_inv
XD22 s_flip p2b vdd vss drivers_inv
XD23 p2b p2d vdd vss drivers_inv

* PHASE OUTPUTS
XO2 phi1e s_top vdd vss drivers_buf
* the comparators strobe after the top-plate switch has opened, so their kickback misses the sampled charge
XO6 s_top cmp_a vdd vss drivers_inv
XO7 cmp_a cmp_b vdd vss drivers_inv
XO8 cmp_b cmp_clk vdd vss drivers_buf_inv

* SWITCH ENABLES
XS1 s_cf calb mselb s_res vdd vss drivers_and3
XS2 s_cf calb l_msel s_sen vdd vss drivers_and3
XS3 s_cf calb s_short vdd vss drivers_and2
XS4 s_cf l_cal l_pol s_prep vdd vss drivers_and3
XS5 s_cf l_cal polb s_pren vdd vss drivers_and3

* SUB-DAC SELECT
* Each comparator drives q and qn, both low until it has decided. A conversion turns on a sub-DAC switch
* only once both comparators have decided, and from the same two decisions that the logic latches as d,
* so both high gives D = 0 as in the logic. A tested cycle forces D without waiting.
XL1 hi lo_n calb hin vdd vss drivers_nand3
XL2 lo hi_n calb lon vdd vss drivers_nand3
XL3 hi_n lo_n zero_low vdd vss drivers_nand2
XL4 hi lo zero_both vdd vss drivers_nand2
XL5 zero_low zero_both zero vdd vss drivers_nand2
XL6 l_cal l_pol fpn vdd vss drivers_nand2
XL7 l_cal polb fnn vdd vss drivers_nand2
XL8 hin fpn dp vdd vss drivers_nand2
XL9 lon fnn dn vdd vss drivers_nand2
XL10 s_flip dp p2p vdd vss drivers_nand2
XL11 s_flip dn p2n vdd vss drivers_nand2
XL12 s_cf l_cal l_pol p1p vdd vss drivers_nand3
XL13 s_cf l_cal polb p1n vdd vss drivers_nand3
XL14 p2p p1p dacp vdd vss drivers_nand2
XL15 p2n p1n dacn vdd vss drivers_nand2
XL16 dacp dacp_b vdd vss drivers_buf_inv
XL17 dacn dacn_b vdd vss drivers_buf_inv
XL18 p1p s_prep_b vdd vss drivers_buf
XL19 p1n s_pren_b vdd vss drivers_buf
XL20 s_flip zero calb dacz vdd vss drivers_and3

* SENSE CONTROL
* The sense autozero must open while the presets alone hold the outputs. The next stage's sampling
* switches close 0.4 ns after the tick 2 edge and take the outputs about 0.17 V towards zero, so the reset
* ends two gates after ph1 from the logic. Ended with phi1e it opened after that share at tt and ss 85 C.
XC1 l_ph1 l_cal sns_rst vdd vss drivers_and2
XC2 l_strobe sns_clk vdd vss drivers_buf
XC3 l_pol sns_pol vdd vss drivers_buf
* the sense draws current only through a tested period
XC4 l_cal sns_en vdd vss drivers_buf

* BIAS CONTROL
* the tail bits arrive inverted, so one inverter each restores them
XB0 l_en b_en vdd vss drivers_buf
XB16 l_msel b_msel vdd vss drivers_buf
XB1 l_t1_n b_t1 vdd vss drivers_buf_inv
XB2 l_t2_n b_t2 vdd vss drivers_buf_inv
XB3 l_t3_n b_t3 vdd vss drivers_buf_inv
XB4 l_t4_n b_t4 vdd vss drivers_buf_inv
XB5 l_t5_n b_t5 vdd vss drivers_buf_inv
XB6 l_t6_n b_t6 vdd vss drivers_buf_inv
XB7 l_t7_n b_t7 vdd vss drivers_buf_inv
XB8 l_t8_n b_t8 vdd vss drivers_buf_inv
XB9 l_t9_n b_t9 vdd vss drivers_buf_inv
XB10 l_t10_n b_t10 vdd vss drivers_buf_inv
XB11 l_t11_n b_t11 vdd vss drivers_buf_inv
XB12 l_t12_n b_t12 vdd vss drivers_buf_inv
XB13 l_t13_n b_t13 vdd vss drivers_buf_inv
XB14 l_t14_n b_t14 vdd vss drivers_buf_inv
XB15 l_t15_n b_t15 vdd vss drivers_buf_inv
.ends drivers
