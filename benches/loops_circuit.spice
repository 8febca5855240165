* amplifying-phase loops of the ota, broken at the core outputs and at both boosters

.include spice/sampler.spice

* ota leaves wired as in the ota cell, with probes at each break
xcore sum_n sum_p out_x_p out_x_n cmc vcmref vcm ngate_p ngate_n nsource_p nsource_n
+ pgate_p pgate_n psource_p psource_n vcasn vcasp ip_tail ip_sink in_source vdd 0 ota_core
xboost_n nsource_p nsource_n ngate_x_p ngate_x_n ngate_p ngate_n vcasn ip_boostn in_boostn vdd 0 boost_n
xboost_p psource_p psource_n pgate_x_p pgate_x_n pgate_p pgate_n vcasp ip_boostp in_boostp vdd 0 boost_p
xcmfb out_p out_n cmc vcm vcmref p1 p1_b p2 p2_b pre pre_b vdd 0 cmfb
xbias vdd 0 vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias

* sampling network in phase 2 and the output loads
xsampler vin_p vin_n vcm sum_p sum_n out_p out_n p1 p1_b p1d p1d_b p1d p1d_b p1dx p1dx_b
+ p1dx p1dx_b p2 p2_b p2x p2x_b hold hold_b vdd 0 sampler
xload_p1 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_p2 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_p3 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_p4 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_n1 out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_n2 out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_n3 out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xload_n4 out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* loop probes, a series voltage and a shunt current at each break
vzo_p out_p out_x_p dc 0 ac 0
vzo_n out_n out_x_n dc 0 ac 0
izo_p 0 out_x_p dc 0 ac 0
izo_n 0 out_x_n dc 0 ac 0
vzn_p ngate_p ngate_x_p dc 0 ac 0
vzn_n ngate_n ngate_x_n dc 0 ac 0
izn_p 0 ngate_x_p dc 0 ac 0
izn_n 0 ngate_x_n dc 0 ac 0
vzp_p pgate_p pgate_x_p dc 0 ac 0
vzp_n pgate_n pgate_x_n dc 0 ac 0
izp_p 0 pgate_x_p dc 0 ac 0
izp_n 0 pgate_x_n dc 0 ac 0

* supply, chip vcm and the idle sampler inputs
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vcm_pin vcm_src 0 0.9
rcm vcm_src vcm 500
ccm vcm 0 20p
rin_p vin_p vcm 1k
rin_n vin_n vcm 1k

* phase 2 held static, x8 until the x2 run
vhigh high 0 {vdd}
vlow low 0 0
vx8 x8 0 {vdd}
vx8_b x8_b 0 0
rp1 p1 low 100
rp1b p1_b high 100
rp1d p1d low 100
rp1db p1d_b high 100
rp1dx p1dx low 100
rp1dxb p1dx_b high 100
rp2 p2 high 100
rp2b p2_b low 100
rp2x p2x x8 100
rp2xb p2x_b x8_b 100
rhold hold x8_b 100
rholdb hold_b x8 100
rpre pre low 100
rpreb pre_b high 100

* bench-only dc paths: output to summing node, floating bottom plates to vcm
lfb_p out_p sum_p 1e12
lfb_n out_n sum_n 1e12
rdc_bpa_p xsampler.bpa_p vcm 1e11
rdc_bpa_n xsampler.bpa_n vcm 1e11
rdc_bpb_p xsampler.bpb_p vcm 1e11
rdc_bpb_n xsampler.bpb_n vcm 1e11

* bench servo holds the output common mode at 0.9 V at dc only, bounded so that
* the operating point search cannot run cmc off to hundreds of volts
bservo servo 0 v = 0.7 + 0.5*tanh(200*((v(out_p)+v(out_n))/2 - 0.9))
lservo servo cmc 1e12

