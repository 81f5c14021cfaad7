* pin loads of the macro's outputs and the output word, read only by the measures
cload7 data7 0 10f
cload6 data6 0 10f
cload5 data5 0 10f
cload4 data4 0 10f
cload3 data3 0 10f
cload2 data2 0 10f
cload1 data1 0 10f
cload0 data0 0 10f
cloadv valid 0 10f
cloadr ready 0 10f
* a data bit between 10 % and 90 % of vdd reads as code -1000, which no level can match,
* so a bit left mid-rail cannot pass as 0 or 1
bmid mid 0 v=(v(data7)>{0.1*vdd})*(v(data7)<{0.9*vdd})+(v(data6)>{0.1*vdd})*(v(data6)<{0.9*vdd})
+ +(v(data5)>{0.1*vdd})*(v(data5)<{0.9*vdd})+(v(data4)>{0.1*vdd})*(v(data4)<{0.9*vdd})
+ +(v(data3)>{0.1*vdd})*(v(data3)<{0.9*vdd})+(v(data2)>{0.1*vdd})*(v(data2)<{0.9*vdd})
+ +(v(data1)>{0.1*vdd})*(v(data1)<{0.9*vdd})+(v(data0)>{0.1*vdd})*(v(data0)<{0.9*vdd})
bcode code 0 v=v(mid)>0.5 ? -1000 : (v(data7)>{vdd/2})*128+(v(data6)>{vdd/2})*64+(v(data5)>{vdd/2})*32
+ +(v(data4)>{vdd/2})*16+(v(data3)>{vdd/2})*8+(v(data2)>{vdd/2})*4+(v(data1)>{vdd/2})*2+(v(data0)>{vdd/2})
