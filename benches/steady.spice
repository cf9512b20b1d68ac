* steady
* Select one site (parameter selected) on a steady supply, with settle low unless settle_on=1 and gate_reset low.
* A second site (parameter second) is selected too only out of contract, for the datasheet.
.param selected=3 second=-1 settle_on=0
vdd VDD 0 dc {vdd} ac 0
vds0 ds0 0 {((selected == 0) || (second == 0)) ? vdd : 0}
vds1 ds1 0 {((selected == 1) || (second == 1)) ? vdd : 0}
vds2 ds2 0 {((selected == 2) || (second == 2)) ? vdd : 0}
vds3 ds3 0 {((selected == 3) || (second == 3)) ? vdd : 0}
vds4 ds4 0 {((selected == 4) || (second == 4)) ? vdd : 0}
vds5 ds5 0 {((selected == 5) || (second == 5)) ? vdd : 0}
vds6 ds6 0 {((selected == 6) || (second == 6)) ? vdd : 0}
vds7 ds7 0 {((selected == 7) || (second == 7)) ? vdd : 0}
vdsettle dsettle 0 {settle_on * vdd}
vdgate_reset dgate_reset 0 0
