* Balanced 6 dB pad, then a 12 dB pad, (100 ohm differential) with 0.1 pF across the input, four 50 ohm ports
v1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
v2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
v4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

cin rfin_p rfin_n 0.1p
rin rfin_p rfin_n 300
rseries_p rfin_p rfout_p 37.5
rseries_n rfin_n rfout_n 37.5
rout rfout_p rfout_n 300

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 200 0.1e9 20e9
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* 12.04 dB pad for the low-gain table
alter rin 166.6667
alter rout 166.6667
alter rseries_p 93.75
alter rseries_n 93.75
sp lin 200 0.1e9 20e9
wrdata sparam_low.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
