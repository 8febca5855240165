* lugsca sampling network
.subckt sampler vinp vinn vcm sum_p sum_n voutp voutn p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b
+ p1dx_s p1dx_s_b p1dx_c p1dx_c_b p2 p2_b p2x p2x_b hold hold_b vdd vss

* 12.10 um drawn is 12.25 um in the model, so 150 um2 at 2 fF/um2 gives 300 fF. The units were
* 250 fF until noise at 125 C missed its limit with slow transistors and low capacitors
* group a, side p
xcsa_p1 sum_p bpa_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsa_p2 sum_p bpa_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
* group b, side p
xcsb_p1 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_p2 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_p3 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_p4 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_p5 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_p6 sum_p bpb_p sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1

* group a, side n
xcsa_n1 sum_n bpa_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsa_n2 sum_n bpa_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
* group b, side n
xcsb_n1 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_n2 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_n3 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_n4 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_n5 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcsb_n6 sum_n bpb_n sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1

* feedback units
xcf_p sum_p voutp sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1
xcf_n sum_n voutn sky130_fd_pr__cap_mim_m3_1 W=12.10 L=12.10 MF=1

* Every switch with a side on a tap, on vcm for the plates or on a bottom plate is a tgate_tap,
* whose PMOS paths do not leak with a tap near vdd when hot; the summing-node and output-short
* switches, whose sides stay 0.3 V or more inside the rails, are tgates
* input switches, side p
xina_p1 vinp bpa_p p1d_s p1d_s_b vdd vss tgate_tap
xina_p2 vinp bpa_p p1d_s p1d_s_b vdd vss tgate_tap
xinb_p1 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_p2 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_p3 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_p4 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_p5 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_p6 vinp bpb_p p1dx_s p1dx_s_b vdd vss tgate_tap

* crossed twins on the same plates, side p
xinac_p1 vinn bpa_p p1d_c p1d_c_b vdd vss tgate_tap
xinac_p2 vinn bpa_p p1d_c p1d_c_b vdd vss tgate_tap
xinbc_p1 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_p2 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_p3 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_p4 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_p5 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_p6 vinn bpb_p p1dx_c p1dx_c_b vdd vss tgate_tap

* group b plates to vcm in x2, side p
xhold_p1 vcm bpb_p hold hold_b vdd vss tgate_tap
xhold_p2 vcm bpb_p hold hold_b vdd vss tgate_tap
xhold_p3 vcm bpb_p hold hold_b vdd vss tgate_tap

* input switches, side n
xina_n1 vinn bpa_n p1d_s p1d_s_b vdd vss tgate_tap
xina_n2 vinn bpa_n p1d_s p1d_s_b vdd vss tgate_tap
xinb_n1 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_n2 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_n3 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_n4 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_n5 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap
xinb_n6 vinn bpb_n p1dx_s p1dx_s_b vdd vss tgate_tap

* crossed twins on the same plates, side n
xinac_n1 vinp bpa_n p1d_c p1d_c_b vdd vss tgate_tap
xinac_n2 vinp bpa_n p1d_c p1d_c_b vdd vss tgate_tap
xinbc_n1 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_n2 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_n3 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_n4 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_n5 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap
xinbc_n6 vinp bpb_n p1dx_c p1dx_c_b vdd vss tgate_tap

* group b plates to vcm in x2, side n
xhold_n1 vcm bpb_n hold hold_b vdd vss tgate_tap
xhold_n2 vcm bpb_n hold hold_b vdd vss tgate_tap
xhold_n3 vcm bpb_n hold hold_b vdd vss tgate_tap

* bottom-plate shorts in proportion to the groups, laid both ways round
xsha1 bpa_p bpa_n p2 p2_b vdd vss tgate_tap
xsha2 bpa_n bpa_p p2 p2_b vdd vss tgate_tap
xsha3 bpa_p bpa_n p2 p2_b vdd vss tgate_tap
xshb1 bpb_p bpb_n p2x p2x_b vdd vss tgate_tap
xshb2 bpb_n bpb_p p2x p2x_b vdd vss tgate_tap
xshb3 bpb_p bpb_n p2x p2x_b vdd vss tgate_tap
xshb4 bpb_n bpb_p p2x p2x_b vdd vss tgate_tap
xshb5 bpb_p bpb_n p2x p2x_b vdd vss tgate_tap
xshb6 bpb_n bpb_p p2x p2x_b vdd vss tgate_tap
xshb7 bpb_p bpb_n p2x p2x_b vdd vss tgate_tap
xshb8 bpb_n bpb_p p2x p2x_b vdd vss tgate_tap
xshb9 bpb_p bpb_n p2x p2x_b vdd vss tgate_tap

* summing nodes to vcm, one unit each to keep the injected charge small
xsum_p vcm sum_p p1 p1_b vdd vss tgate
xsum_n vcm sum_n p1 p1_b vdd vss tgate

* output short
xout1 voutp voutn p1 p1_b vdd vss tgate
xout2 voutn voutp p1 p1_b vdd vss tgate

* estimated wire loads; each bottom plate reaches a second switch row for its crossed twins
cw_sum_p sum_p vss 100f
cw_sum_n sum_n vss 100f
cw_bpa_p bpa_p vss 20f
cw_bpa_n bpa_n vss 20f
cw_bpb_p bpb_p vss 50f
cw_bpb_n bpb_n vss 50f
.ends sampler
