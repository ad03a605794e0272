.subckt sense outp outn vrefp vrefn vcm pol rst clk en q vdd vss

* CONTROL LOGIC
XMpolbp pol_b pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpolbn pol_b pol vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrstbp rst_b rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMrstbn rst_b rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* LATE RESET
* The reference step waits five gates more than the autozero release, so the bootstraps' feedthrough
* to the step nodes comes after the autozero has opened. Taken from rst, it moved the step nodes by
* 6 mV while the switches were still closing.
XMe1p rl1 rst_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe1n rl1 rst_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe2p rl2 rl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe2n rl2 rl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe3p rl3 rl2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe3n rl3 rl2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe4p rl rl3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe4n rl rl3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe5p rl_b rl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe5n rl_b rl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* select_b = rl xor pol
XMx1p x_p1 rl vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx2p x_p1 pol vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx3p select_b rl_b x_p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx4p select_b pol_b x_p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx1n select_b rl x_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx2n x_n1 pol vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx3n select_b rl_b x_n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx4n x_n2 pol_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMselp select select_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMseln select select_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* REFERENCE STEP
* step_a and step_b swap between vrefp and vrefn after rst falls. Both levels need
* boosted switches, since a plain NMOS to vrefn has no overdrive at ss, 1.08 V, 0 C.
Xboot_pa vrefp gate_pa select vdd vss bootstrap
Xboot_na vrefn gate_na select_b vdd vss bootstrap
Xboot_pb vrefp gate_pb select_b vdd vss bootstrap
Xboot_nb vrefn gate_nb select vdd vss bootstrap
XMrefp_a vrefp gate_pa step_a vss sg13_lv_nmos w=1u l=0.13u ng=1 $ step node settled within 2 ns at ss 0 C
XMrefn_a vrefn gate_na step_a vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrefp_b vrefp gate_pb step_b vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrefn_b vrefn gate_nb step_b vss sg13_lv_nmos w=1u l=0.13u ng=1

* CAPACITIVE DIVIDERS
* The threshold is 0.95 of the 0.8 V step, set by Cth / Cin = 0.95 including edges. Cth is trimmed
* 1.4 mV low, so a residue still rising at 29 mV/ns, which the preamplifier reads late, passes near
* 0.76 V.
XCin_a sum_a outp cap_cmim w=5.6u l=5.6u $ 48 fF, 30 fF on the residue in phi2
XCin_b sum_b outn cap_cmim w=5.6u l=5.6u
XCth_a sum_a step_a cap_cmim w=5.452u l=5.452u $ 45.4 fF, ratio error 1.4 mV sigma
XCth_b sum_b step_b cap_cmim w=5.452u l=5.452u

* ENABLE AND BIAS
* The preamplifier and its bias draw current only while en is high. The reference current sets the
* tails at 6 and 9 times its value and the PMOS loads' current sources at 0.8 of each side's current.
* The second stage runs at more current because the latch inputs load it.
XMenbp en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMenbn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbref nbias en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMbdio nbias nbias vss vss sg13_lv_nmos w=2u l=0.2u ng=1
XMboff nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* AUTOZERO RELEASE
* While rst is high the summing nodes, the second stage's inputs and the latch inputs sit at vrefp, so
* each stage's offset is stored on the capacitors after it. All the switches open together,
* one gate after rst falls and before phi2 moves the outputs. The last two pairs are transmission gates
* so that they restore their nodes within the enable time after the stages switch on.
XMzdp rst_d rst_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMzdn rst_d rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMzs_a sum_a rst_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMzs_b sum_b rst_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMzi_a in2_a rst_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMzi_b in2_b rst_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMzin_a in2_a rst_d vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMzin_b in2_b rst_d vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMzl_a lat_a rst_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMzl_b lat_b rst_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMzln_a lat_a rst_d vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMzln_b lat_b rst_d vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS BIAS
XMpref pbias nbias vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
XMpoff pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* PREAMPLIFIER, FIRST STAGE
* A differential pair with a tail, so the path to the latch is differential and the outputs' common
* mode does not reach it. Each load is a current source for 0.8 of the side's current and a diode
* for the rest, which sets the output level and the gain.
XM1a o1_a sum_a t1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1b o1_b sum_b t1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMt1 t1 nbias vss vss sg13_lv_nmos w=12u l=0.2u ng=4
XM1da o1_a o1_a vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
XM1db o1_b o1_b vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
XM1sa o1_a pbias vdd vdd sg13_lv_pmos w=3.15u l=0.3u ng=1
XM1sb o1_b pbias vdd vdd sg13_lv_pmos w=3.15u l=0.3u ng=1
XC1a in2_a o1_a cap_cmim w=5.1u l=5.1u
XC1b in2_b o1_b cap_cmim w=5.1u l=5.1u

* PREAMPLIFIER, SECOND STAGE
* Its inputs are restored to vrefp by the autozero, so the first stage's offset stays on C1.
XM2a o2_a in2_a t2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2b o2_b in2_b t2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMt2 t2 nbias vss vss sg13_lv_nmos w=18u l=0.2u ng=4 $ 9 times the reference for 0.126 ns at ss 85 C
XM2da o2_a o2_a vdd vdd sg13_lv_pmos w=1.95u l=0.13u ng=1
XM2db o2_b o2_b vdd vdd sg13_lv_pmos w=1.95u l=0.13u ng=1
XM2sa o2_a pbias vdd vdd sg13_lv_pmos w=4.73u l=0.3u ng=1
XM2sb o2_b pbias vdd vdd sg13_lv_pmos w=4.73u l=0.3u ng=1
* crossed, so lat_a falls as sum_a rises, as the inverters did
XC2a lat_a o2_b cap_cmim w=9u l=9u
XC2b lat_b o2_a cap_cmim w=9u l=9u

* STRONGARM
* Long input and cross-coupled devices keep the latch offset near 5 mV sigma. The latch inputs rest at
* vrefp: at vcm the kick is smaller, but no switch restores a node at 0.6 V at ss, 1.08 V, 0 C.
XMina drain_a lat_a tail vss sg13_lv_nmos w=8u l=0.3u ng=2
XMinb drain_b lat_b tail vss sg13_lv_nmos w=8u l=0.3u ng=2
* KICK CANCELLATION
* The input devices pull the latch inputs down at the strobe, and through C2 the kick moves the
* second stage's outputs, whose response differs with their mismatch. Gate capacitors driven by clk
* push the inputs up by about as much.
XMka clk lat_a clk vss sg13_lv_nmos w=2u l=0.3u ng=1
XMkb clk lat_b clk vss sg13_lv_nmos w=2u l=0.3u ng=1
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMna out_a out_b drain_a vss sg13_lv_nmos w=4u l=0.4u ng=1
XMnb out_b out_a drain_b vss sg13_lv_nmos w=4u l=0.4u ng=1
XMpa out_a out_b vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
XMpb out_b out_a vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
XMra out_a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrb out_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrda drain_a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrdb drain_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMda_p decided_a out_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMda_n decided_a out_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMdb_p decided_b out_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMdb_n decided_b out_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* OUTPUT LATCH
* Settled means out_b falls for pol = 1 and out_a falls for pol = 0.
XMs1 state_b pol s1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMs2 s1 decided_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMs3 state_b pol_b s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMs4 s3 decided_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc1 state pol c1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc2 c1 decided_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc3 state pol_b c3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc4 c3 decided_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMk1p state state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMk1n state state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk2p state_b state vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMk2n state_b state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMqp q state_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMqn q state_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
XCwsum_a sum_a vss cparasitic c=2f
XCwsum_b sum_b vss cparasitic c=2f
XCwo1_a o1_a vss cparasitic c=3f $ includes the coupling capacitor's bottom plate
XCwo1_b o1_b vss cparasitic c=3f
XCwo2_a o2_a vss cparasitic c=6f $ includes the coupling capacitor's bottom plate
XCwo2_b o2_b vss cparasitic c=6f
XCwin2_a in2_a vss cparasitic c=1f
XCwin2_b in2_b vss cparasitic c=1f
XCwlat_a lat_a vss cparasitic c=1f
XCwlat_b lat_b vss cparasitic c=1f
XCwout_a outp vss cparasitic c=1f
XCwout_b outn vss cparasitic c=1f
XCwstep_a step_a vss cparasitic c=2f
XCwstep_b step_b vss cparasitic c=2f

.ends sense
