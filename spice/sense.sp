.subckt sense outp outn vrefp vrefn vcm pol rst clk en q vdd vss

* CONTROL LOGIC
XMpolbp pol_b pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpolbn pol_b pol vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrstbp rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrstbn rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* select_b = rst xor pol
XMx1p x_p1 rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx2p x_p1 pol vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx3p select_b rst_b x_p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx4p select_b pol_b x_p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMx1n select_b rst x_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx2n x_n1 pol vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx3n select_b rst_b x_n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMx4n x_n2 pol_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMselp select select_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMseln select select_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* REFERENCE STEP
* step_a and step_b swap between vrefp and vrefn when rst falls. Both levels need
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
* The threshold is 0.95 of the 0.8 V step, set by Cth / Cin = 0.95 including edges.
XCin_a sum_a outp cap_cmim w=5.6u l=5.6u $ 48 fF, 30 fF on the residue in phi2
XCin_b sum_b outn cap_cmim w=5.6u l=5.6u
XCth_a sum_a step_a cap_cmim w=5.457u l=5.457u $ 45.5 fF, ratio error 1.4 mV sigma
XCth_b sum_b step_b cap_cmim w=5.457u l=5.457u

* AUTOZEROED INVERTERS
* Each inverter stores its own trip point on its summing node while rst is high.
XMampa_p amp_a sum_a supply supply sg13_lv_pmos w=4u l=0.2u ng=1 $ 0.35 ns lag at ss 0 C, gain 14
XMampa_n amp_a sum_a vss vss sg13_lv_nmos w=2u l=0.2u ng=1
XMampb_p amp_b sum_b supply supply sg13_lv_pmos w=4u l=0.2u ng=1
XMampb_n amp_b sum_b vss vss sg13_lv_nmos w=2u l=0.2u ng=1
XMzero_a sum_a rst amp_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMzero_b sum_b rst amp_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMheader supply active_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ 37 mV drop at ff, 165 uA

* ACTIVE LATCH
* The inverters draw about 70 uA at tt, so they run only from rst until the decision.
XMa1p a_p1 decided_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa2p a_p2 decided_b a_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa3p active active_b a_p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa1n active decided_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa2n active decided_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa3n active active_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb1p b_p1 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb2p active_b active b_p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb1n active_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb2n active_b active vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* STRONGARM
XMina drain_a amp_a tail vss sg13_lv_nmos w=4u l=0.15u ng=2 $ 7 mV offset sigma, divided by the inverter gain
XMinb drain_b amp_b tail vss sg13_lv_nmos w=4u l=0.15u ng=2
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMna out_a out_b drain_a vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnb out_b out_a drain_b vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpa out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpb out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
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
XCwout_a outp vss cparasitic c=1f
XCwout_b outn vss cparasitic c=1f
XCwstep_a step_a vss cparasitic c=2f
XCwstep_b step_b vss cparasitic c=2f

.ends sense
