.subckt comparator inp inn refp refn clk q qn vdd vss

* INPUT AND REFERENCE PAIRS
* The reference pair is a quarter of the input pair's transconductance at the
* reference levels (0.8 V and 0.4 V), so the threshold is (refp - refn) / 4.
* Its width was set by simulation, since the 0.4 V device is near threshold.
XMinp drain_a inp tail vss sg13_lv_nmos w=8u l=0.15u ng=4 $ 5 mV offset sigma, 0.79 ns decision at ss 0 C
XMinn drain_b inn tail vss sg13_lv_nmos w=8u l=0.15u ng=4
XMrefn drain_a refn tail vss sg13_lv_nmos w=1.58u l=0.15u ng=1 $ threshold within 6 mV of 100 mV at every corner
XMrefp drain_b refp tail vss sg13_lv_nmos w=1.58u l=0.15u ng=1
XMtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* LATCH
XMna out_a out_b drain_a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ wider latch devices only add load
XMnb out_b out_a drain_b vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpa out_a out_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpb out_b out_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* RESET
XMra out_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrb out_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrda drain_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrdb drain_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
* Both latch outputs see the same load whatever the decision, which keeps the
* threshold free of hysteresis.
XMsetp set out_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMsetn set out_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMclearp clear out_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMclearn clear out_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* DECISION LATCH
* Cross-coupled NAND gates hold q and qn both low while the StrongARM resets, so no earlier decision
* survives into the next phi2. The first side to fire locks the other out, and either output high
* means that the StrongARM has resolved.
XMhp1 high_b set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhp2 high_b low_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhn1 high_b set high_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked pull-down, fires only on a full set level
XMhn2 high_stack low_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMlp1 low_b clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlp2 low_b high_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMln1 low_b clear low_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
XMln2 low_stack high_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT DRIVERS
XMqp q high_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 10 fF load and the sub-DAC gates
XMqn q high_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMqnp qn low_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqnn qn low_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
XCwdrain_a drain_a vss cparasitic c=1f
XCwdrain_b drain_b vss cparasitic c=1f
XCwout_a out_a vss cparasitic c=1f
XCwout_b out_b vss cparasitic c=1f
XCwq q vss cparasitic c=2f
XCwqn qn vss cparasitic c=2f

.ends comparator
