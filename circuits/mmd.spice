.subckt mmd clk swallow0 swallow1 out vddd vss

* prescaler first flop, q1_n = not (q1_n and extend_n)
xp1_data_own p1_top q1_n vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two-high pull-up settles in half of a 2.27 GHz cycle
xp1_data_ext p1_top extend_n vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matched to the other data pull-up
xp1_clk p1_in clk p1_top vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ next to the node so clock-high isolates it
xn1_ext p1_in extend_n p1_mid vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ late input on top of the stack
xn1_own p1_mid q1_n vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ two-high pull-down, same strength as one 0.37u
xp1_pre p1_eval clk vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge within the clock-low half
xn1_eval p1_eval p1_in p1_foot vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast discharge decides the toggle limit
xn1_eval_clk p1_foot clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the evaluate device
xp1_out q1_n p1_eval vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives both flops and the counter clock buffer
xn1_out_clk q1_n clk p1_low vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the output so clock-low isolates it
xn1_out p1_low p1_eval vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the clocked pull-down

* prescaler second flop, q2 = not q1_n
xp2_data p2_top q1_n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one data input, lighter than the first flop
xp2_clk p2_in clk p2_top vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the node so clock-high isolates it
xn2_data p2_in q1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ single pull-down, light load on q1_n
xp2_pre p2_eval clk vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ precharge within the clock-low half
xn2_eval p2_eval p2_in p2_foot vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ discharge within the clock-high half
xn2_eval_clk p2_foot clk vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ matched to the evaluate device
xp2_out q2 p2_eval vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one nand input
xn2_out_clk q2 clk p2_low vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ next to the output so clock-low isolates it
xn2_out p2_low p2_eval vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ matched to the clocked pull-down

* extend gate, a cycle of three while q2 and mc are high
xp_ext_q2 extend_n q2 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ rises within one clock after q2 falls
xp_ext_mc extend_n mc vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mc moves slowly, small
xn_ext_q2 extend_n q2 ext_mid vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ q2 is the late input, on top
xn_ext_mc ext_mid mc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high pull-down
cw_extend extend_n vss 1f $ short route to the first flop

* counter clock
xp_count_clk count_clk q1_n vddd vddd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the clocks of four counter flops
xn_count_clk count_clk q1_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half the pull-up
cw_q1 q1_n vss 2f $ prescaler route
cw_count_clk count_clk vss 4f $ spans the counter

* counter flop 1, j1 = not (j3 or j4)
xp_c1_j4 c1_upper j4 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three-high pull-up, two clock cycles to settle
xp_c1_j3 c1_top j3 c1_upper vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three-high pull-up, two clock cycles to settle
xp_c1_clk c1_in count_clk c1_top vddd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ next to the node so clock-high isolates it
xn_c1_j3 c1_in j3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel pull-down, either input
xn_c1_j4 c1_in j4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel pull-down, either input
xp_c1_pre c1_eval count_clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate precharge
xn_c1_eval c1_eval c1_in c1_foot vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ j1 sets the retiming setup, kept quick
xn_c1_eval_clk c1_foot count_clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the evaluate device
xp_c1_out j1 c1_eval vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ j1 rising starts the retiming path
xn_c1_out_clk j1 count_clk c1_low vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ next to the output so clock-low isolates it
xn_c1_out c1_low c1_eval vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ matched to the clocked pull-down
cw_j1 j1 vss 2f $ to the retiming flop

* counter flop 2, j2_n = not j1
xp_c2_data c2_top j1 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half-rate data, small
xp_c2_clk c2_in count_clk c2_top vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the node so clock-high isolates it
xn_c2_data c2_in j1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate data, small
xp_c2_pre c2_eval count_clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate precharge
xn_c2_eval c2_eval c2_in c2_foot vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate evaluate
xn_c2_eval_clk c2_foot count_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the evaluate device
xp_c2_out j2_n c2_eval vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the next flop and the swallow decode
xn_c2_out_clk j2_n count_clk c2_low vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ next to the output so clock-low isolates it
xn_c2_out c2_low c2_eval vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the clocked pull-down

* counter flop 3, j3 = not j2_n
xp_c3_data c3_top j2_n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half-rate data, small
xp_c3_clk c3_in count_clk c3_top vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the node so clock-high isolates it
xn_c3_data c3_in j2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate data, small
xp_c3_pre c3_eval count_clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate precharge
xn_c3_eval c3_eval c3_in c3_foot vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate evaluate
xn_c3_eval_clk c3_foot count_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the evaluate device
xp_c3_out j3 c3_eval vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives flop 1, flop 4 and the decode
xn_c3_out_clk j3 count_clk c3_low vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ next to the output so clock-low isolates it
xn_c3_out c3_low c3_eval vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the clocked pull-down

* counter flop 4, j4_n = not j3
xp_c4_data c4_top j3 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half-rate data, small
xp_c4_clk c4_in count_clk c4_top vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the node so clock-high isolates it
xn_c4_data c4_in j3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate data, small
xp_c4_pre c4_eval count_clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate precharge
xn_c4_eval c4_eval c4_in c4_foot vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-rate evaluate
xn_c4_eval_clk c4_foot count_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the evaluate device
xp_c4_out j4_n c4_eval vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives one inverter
xn_c4_out_clk j4_n count_clk c4_low vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ next to the output so clock-low isolates it
xn_c4_out c4_low c4_eval vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to the clocked pull-down
xp_j4 j4 j4_n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives flop 1 and the decode
xn_j4 j4 j4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the pull-up

* swallow register, loaded as j1 rises
* swallow is sampled as j1 rises, at the start of the prescaler cycle whose second clk edge
* raises out, and sets the modulus of the output period that out then begins. The register holds
* for a whole output period, too long for a dynamic node at 125 C, so it is static.
xp_sample_n sample_clk_n j1 vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ light load on j1
xn_sample_n sample_clk_n j1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on j1
xp_sample sample_clk sample_clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clocks eight register gates
xn_sample sample_clk sample_clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the pull-up

xn_m0_pass master0 sample_clk_n swallow0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is low
xp_m0_pass master0 sample_clk swallow0 vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is low
xp_m0_inv master0_n master0 vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives the slave pass gate
xn_m0_inv master0_n master0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the slave pass gate
xp_m0_keep master0_keep_p master0_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xp_m0_keep_clk master0 sample_clk_n master0_keep_p vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is high
xn_m0_keep_clk master0 sample_clk master0_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is high
xn_m0_keep master0_keep_n master0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xn_s0_pass slave0 sample_clk master0_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is high
xp_s0_pass slave0 sample_clk_n master0_n vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is high
xp_l0 l0 slave0 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the swallow decode
xn_l0 l0 slave0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the swallow decode
xp_s0_keep slave0_keep_p l0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xp_s0_keep_clk slave0 sample_clk slave0_keep_p vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is low
xn_s0_keep_clk slave0 sample_clk_n slave0_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is low
xn_s0_keep slave0_keep_n l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum

xn_m1_pass master1 sample_clk_n swallow1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is low
xp_m1_pass master1 sample_clk swallow1 vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is low
xp_m1_inv master1_n master1 vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives the slave pass gate
xn_m1_inv master1_n master1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the slave pass gate
xp_m1_keep master1_keep_p master1_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xp_m1_keep_clk master1 sample_clk_n master1_keep_p vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is high
xn_m1_keep_clk master1 sample_clk master1_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is high
xn_m1_keep master1_keep_n master1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xn_s1_pass slave1 sample_clk master1_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is high
xp_s1_pass slave1 sample_clk_n master1_n vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ open while sample_clk is high
xp_l1 l1 slave1 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the swallow decode
xn_l1 l1 slave1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the swallow decode
xp_s1_keep slave1_keep_p l1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum
xp_s1_keep_clk slave1 sample_clk slave1_keep_p vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is low
xn_s1_keep_clk slave1 sample_clk_n slave1_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper closed while sample_clk is low
xn_s1_keep slave1_keep_n l1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, minimum

* swallow decode, mc = j2_n and (l1 and j4 or l0 and j3)
* The swallowed prescaler cycles are the last two of the seven, so the three cycles that hold
* out high are never stretched. out is high for six clk periods, lengthened by its fall delay less
* its rise delay. swallow 3 acts as 2.
xp_mc_j2 mc_n j2_n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mc has a full clock cycle, not critical
xp_mc_l1 mc_up l1 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high branch, not critical
xp_mc_j4 mc_up j4 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high branch, not critical
xp_mc_l0 mc_n l0 mc_up vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high branch, not critical
xp_mc_j3 mc_n j3 mc_up vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high branch, not critical
xn_mc_j2 mc_n j2_n mc_mid vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ three-high pull-down, not critical
xn_mc_l1 mc_mid l1 mc_a vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ three-high pull-down, not critical
xn_mc_j4 mc_a j4 vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ three-high pull-down, not critical
xn_mc_l0 mc_mid l0 mc_b vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ three-high pull-down, not critical
xn_mc_j3 mc_b j3 vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ three-high pull-down, not critical
xp_mc mc mc_n vddd vddd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives one nand input
xn_mc mc mc_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one nand input

* retiming flop on clk
xp_r_data r_top j1 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on j1
xp_r_clk r_in clk r_top vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ next to the node so clock-high isolates it
xn_r_data r_in j1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on j1
xp_r_pre r_eval clk vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge within the clock-low half
xn_r_eval r_eval r_in r_foot vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the falling output edge
xn_r_eval_clk r_foot clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the evaluate device
xp_r_out out_n r_eval vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the output inverter
xn_r_out_clk out_n clk r_low vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ clk to rising out is two gates, kept strong
xn_r_out r_low r_eval vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matched to the clocked pull-down
cw_out_n out_n vss 1f $ local

* output driver
xp_out out out_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ sharp edge into the delay line input
xn_out out out_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ half the pull-up
cw_out out vss 3f $ route to the block edge

cw_clk clk vss 5f $ clock route to three flops
.ends
