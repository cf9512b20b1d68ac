* col_scan_rig
* The controller's pins for the column's scan runs. Each deck gives the controller's d_cosim model. Pins are
* ordered and delayed as in the column's select run: settle and gate_reset inverted, valid and the site,
* then the selects and the enables from the top bit down, 3 us after their Icarus time. The first visit's
* break reaches the pins 125 us after the start.

* reset released at 2 us
vrst rst 0 pwl(0 0 2u 0 2.001u {vdd})
arst [rst] [rst_n] reset_in
.model reset_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller in Icarus, SITES = 64, scan high from reset
actrl [rst_n] [settle_n gate_reset_n valid_d site5_d site4_d site3_d site2_d site1_d site0_d sel63_d sel62_d
+ sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d sel54_d sel53_d sel52_d sel51_d sel50_d sel49_d
+ sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d
+ sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d
+ sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d
+ sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d en63_d en62_d en61_d en60_d en59_d
+ en58_d en57_d en56_d en55_d en54_d en53_d en52_d en51_d en50_d en49_d en48_d en47_d en46_d en45_d en44_d
+ en43_d en42_d en41_d en40_d en39_d en38_d en37_d en36_d en35_d en34_d en33_d en32_d en31_d en30_d en29_d
+ en28_d en27_d en26_d en25_d en24_d en23_d en22_d en21_d en20_d en19_d en18_d en17_d en16_d en15_d en14_d
+ en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d ] controller

* pin drivers into the rig's 1 kOhm
apins [~settle_n ~gate_reset_n sel63_d sel62_d sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d sel54_d
+ sel53_d sel52_d sel51_d sel50_d sel49_d sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d sel41_d
+ sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d sel28_d
+ sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d
+ sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d
+ sel0_d en63_d en62_d en61_d en60_d en59_d en58_d en57_d en56_d en55_d en54_d en53_d en52_d en51_d en50_d
+ en49_d en48_d en47_d en46_d en45_d en44_d en43_d en42_d en41_d en40_d en39_d en38_d en37_d en36_d en35_d
+ en34_d en33_d en32_d en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d en23_d en22_d en21_d en20_d
+ en19_d en18_d en17_d en16_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d
+ en3_d en2_d en1_d en0_d ]
+ [dsettle dgate_reset ds63 ds62 ds61 ds60 ds59 ds58 ds57 ds56 ds55 ds54 ds53 ds52 ds51 ds50 ds49 ds48 ds47
+ ds46 ds45 ds44 ds43 ds42 ds41 ds40 ds39 ds38 ds37 ds36 ds35 ds34 ds33 ds32 ds31 ds30 ds29 ds28 ds27 ds26
+ ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3
+ ds2 ds1 ds0 den63 den62 den61 den60 den59 den58 den57 den56 den55 den54 den53 den52 den51 den50 den49 den48
+ den47 den46 den45 den44 den43 den42 den41 den40 den39 den38 den37 den36 den35 den34 den33 den32 den31 den30
+ den29 den28 den27 den26 den25 den24 den23 den22 den21 den20 den19 den18 den17 den16 den15 den14 den13 den12
+ den11 den10 den9 den8 den7 den6 den5 den4 den3 den2 den1 den0 ] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* valid and site into the converter's inputs
astatus [valid_d site5_d site4_d site3_d site2_d site1_d site0_d ] [dvalid dsite5 dsite4 dsite3 dsite2 dsite1
+ dsite0 ] pin_driver
rvalid dvalid valid 1k
rsite5 dsite5 site5 1k
rsite4 dsite4 site4 1k
rsite3 dsite3 site3 1k
rsite2 dsite2 site2 1k
rsite1 dsite1 site1 1k
rsite0 dsite0 site0 1k
cvalid valid 0 50f
csite5 site5 0 50f
csite4 site4 0 50f
csite3 site3 0 50f
csite2 site2 0 50f
csite1 site1 0 50f
csite0 site0 0 50f

* saved vectors
* With 256 vectors or more saved, ngspice 45 read en1 as 0 V while its driver was high, so only the first
* eight enables are kept.
.save out valid site0 site1 site2 site3 site4 site5 settle gate_reset vcm VDD i(vdd)
.save xdut.mo xdut.gp xdut.gn xdut.vcm_lna xdut.outl xdut.xlpf.x xdut.xlpf.v1
.save e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31
.save e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63
.save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
.save sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
.save en0 en1 en2 en3 en4 en5 en6 en7
.save xdut.o0 xdut.o1 xdut.o2 xdut.o3 xdut.o4 xdut.o5 xdut.o6 xdut.o7 xdut.o8 xdut.o9 xdut.o10 xdut.o11 xdut.o12 xdut.o13 xdut.o14 xdut.o15
.save xdut.o16 xdut.o17 xdut.o18 xdut.o19 xdut.o20 xdut.o21 xdut.o22 xdut.o23 xdut.o24 xdut.o25 xdut.o26 xdut.o27 xdut.o28 xdut.o29 xdut.o30 xdut.o31
.save xdut.o32 xdut.o33 xdut.o34 xdut.o35 xdut.o36 xdut.o37 xdut.o38 xdut.o39 xdut.o40 xdut.o41 xdut.o42 xdut.o43 xdut.o44 xdut.o45 xdut.o46 xdut.o47
.save xdut.o48 xdut.o49 xdut.o50 xdut.o51 xdut.o52 xdut.o53 xdut.o54 xdut.o55 xdut.o56 xdut.o57 xdut.o58 xdut.o59 xdut.o60 xdut.o61 xdut.o62 xdut.o63
