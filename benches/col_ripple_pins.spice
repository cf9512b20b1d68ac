* col_ripple_pins
* Written by cells/col64.py; edit the script, not this file.
* Pins for the ripple run: a request of site 5 from reset as the controller drives it in select mode, with
* 1 ns edges. en5 rises at the break, 0.1 us ahead of the make at 10 us, gate_reset falls 8 us and settle
* 10 us after the make. Every other pin stays low.
vds0 ds0 0 0
vden0 den0 0 0
vds1 ds1 0 0
vden1 den1 0 0
vds2 ds2 0 0
vden2 den2 0 0
vds3 ds3 0 0
vden3 den3 0 0
vds4 ds4 0 0
vden4 den4 0 0
vds5 ds5 0 pwl(0 0 10u 0 10.001u {vdd})
vden5 den5 0 pwl(0 0 9.9u 0 9.901u {vdd})
vds6 ds6 0 0
vden6 den6 0 0
vds7 ds7 0 0
vden7 den7 0 0
vds8 ds8 0 0
vden8 den8 0 0
vds9 ds9 0 0
vden9 den9 0 0
vds10 ds10 0 0
vden10 den10 0 0
vds11 ds11 0 0
vden11 den11 0 0
vds12 ds12 0 0
vden12 den12 0 0
vds13 ds13 0 0
vden13 den13 0 0
vds14 ds14 0 0
vden14 den14 0 0
vds15 ds15 0 0
vden15 den15 0 0
vds16 ds16 0 0
vden16 den16 0 0
vds17 ds17 0 0
vden17 den17 0 0
vds18 ds18 0 0
vden18 den18 0 0
vds19 ds19 0 0
vden19 den19 0 0
vds20 ds20 0 0
vden20 den20 0 0
vds21 ds21 0 0
vden21 den21 0 0
vds22 ds22 0 0
vden22 den22 0 0
vds23 ds23 0 0
vden23 den23 0 0
vds24 ds24 0 0
vden24 den24 0 0
vds25 ds25 0 0
vden25 den25 0 0
vds26 ds26 0 0
vden26 den26 0 0
vds27 ds27 0 0
vden27 den27 0 0
vds28 ds28 0 0
vden28 den28 0 0
vds29 ds29 0 0
vden29 den29 0 0
vds30 ds30 0 0
vden30 den30 0 0
vds31 ds31 0 0
vden31 den31 0 0
vds32 ds32 0 0
vden32 den32 0 0
vds33 ds33 0 0
vden33 den33 0 0
vds34 ds34 0 0
vden34 den34 0 0
vds35 ds35 0 0
vden35 den35 0 0
vds36 ds36 0 0
vden36 den36 0 0
vds37 ds37 0 0
vden37 den37 0 0
vds38 ds38 0 0
vden38 den38 0 0
vds39 ds39 0 0
vden39 den39 0 0
vds40 ds40 0 0
vden40 den40 0 0
vds41 ds41 0 0
vden41 den41 0 0
vds42 ds42 0 0
vden42 den42 0 0
vds43 ds43 0 0
vden43 den43 0 0
vds44 ds44 0 0
vden44 den44 0 0
vds45 ds45 0 0
vden45 den45 0 0
vds46 ds46 0 0
vden46 den46 0 0
vds47 ds47 0 0
vden47 den47 0 0
vds48 ds48 0 0
vden48 den48 0 0
vds49 ds49 0 0
vden49 den49 0 0
vds50 ds50 0 0
vden50 den50 0 0
vds51 ds51 0 0
vden51 den51 0 0
vds52 ds52 0 0
vden52 den52 0 0
vds53 ds53 0 0
vden53 den53 0 0
vds54 ds54 0 0
vden54 den54 0 0
vds55 ds55 0 0
vden55 den55 0 0
vds56 ds56 0 0
vden56 den56 0 0
vds57 ds57 0 0
vden57 den57 0 0
vds58 ds58 0 0
vden58 den58 0 0
vds59 ds59 0 0
vden59 den59 0 0
vds60 ds60 0 0
vden60 den60 0 0
vds61 ds61 0 0
vden61 den61 0 0
vds62 ds62 0 0
vden62 den62 0 0
vds63 ds63 0 0
vden63 den63 0 0
vdgate_reset dgate_reset 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)
vdsettle dsettle 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
