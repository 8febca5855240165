.subckt ota vinp vinn voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd vss

xcore vinp vinn voutp voutn cmc vcmref vcm ngate_p ngate_n nsource_p nsource_n
+ pgate_p pgate_n psource_p psource_n vcasn vcasp ip_tail ip_sink in_source vdd vss ota_core

xboost_n nsource_p nsource_n ngate_p ngate_n ngate_p ngate_n vcasn ip_boostn in_boostn vdd vss boost_n
xboost_p psource_p psource_n pgate_p pgate_n pgate_p pgate_n vcasp ip_boostp in_boostp vdd vss boost_p

xcmfb voutp voutn cmc vcm vcmref p1 p1_b p2 p2_b pre pre_b vdd vss cmfb

.ends ota
