* col_rig
* Written by cells/col64.py; edit the script, not this file.
* The column as a user connects it: an electrode model on every site, the bath through its reference
* electrode, and select, enable, settle and gate_reset pins through 1 kOhm, with the output load. The
* decks add the supply and the pin drivers. The electrolyte is noiseless unless rnoisy=1.
.param rnoisy=0 cload=1p
vss VSS 0 0

* bath and its reference electrode
rbath bath 0 1k noisy={rnoisy}

* electrodes, each driven by its own extracellular source; sites 0 and 5 have an artefact source in
* series, the scan's saturating visit on site 0 and the stepped site on site 5
vs0 s0 a0 dc 0 ac 0
vs1 s1 bath dc 0 ac 0
vs2 s2 bath dc 0 ac 0
vs3 s3 bath dc 0 ac 0
vs4 s4 bath dc 0 ac 0
vs5 s5 a5 dc 0 ac 0
vs6 s6 bath dc 0 ac 0
vs7 s7 bath dc 0 ac 0
vs8 s8 bath dc 0 ac 0
vs9 s9 bath dc 0 ac 0
vs10 s10 bath dc 0 ac 0
vs11 s11 bath dc 0 ac 0
vs12 s12 bath dc 0 ac 0
vs13 s13 bath dc 0 ac 0
vs14 s14 bath dc 0 ac 0
vs15 s15 bath dc 0 ac 0
vs16 s16 bath dc 0 ac 0
vs17 s17 bath dc 0 ac 0
vs18 s18 bath dc 0 ac 0
vs19 s19 bath dc 0 ac 0
vs20 s20 bath dc 0 ac 0
vs21 s21 bath dc 0 ac 0
vs22 s22 bath dc 0 ac 0
vs23 s23 bath dc 0 ac 0
vs24 s24 bath dc 0 ac 0
vs25 s25 bath dc 0 ac 0
vs26 s26 bath dc 0 ac 0
vs27 s27 bath dc 0 ac 0
vs28 s28 bath dc 0 ac 0
vs29 s29 bath dc 0 ac 0
vs30 s30 bath dc 0 ac 0
vs31 s31 bath dc 0 ac 0
vs32 s32 bath dc 0 ac 0
vs33 s33 bath dc 0 ac 0
vs34 s34 bath dc 0 ac 0
vs35 s35 bath dc 0 ac 0
vs36 s36 bath dc 0 ac 0
vs37 s37 bath dc 0 ac 0
vs38 s38 bath dc 0 ac 0
vs39 s39 bath dc 0 ac 0
vs40 s40 bath dc 0 ac 0
vs41 s41 bath dc 0 ac 0
vs42 s42 bath dc 0 ac 0
vs43 s43 bath dc 0 ac 0
vs44 s44 bath dc 0 ac 0
vs45 s45 bath dc 0 ac 0
vs46 s46 bath dc 0 ac 0
vs47 s47 bath dc 0 ac 0
vs48 s48 bath dc 0 ac 0
vs49 s49 bath dc 0 ac 0
vs50 s50 bath dc 0 ac 0
vs51 s51 bath dc 0 ac 0
vs52 s52 bath dc 0 ac 0
vs53 s53 bath dc 0 ac 0
vs54 s54 bath dc 0 ac 0
vs55 s55 bath dc 0 ac 0
vs56 s56 bath dc 0 ac 0
vs57 s57 bath dc 0 ac 0
vs58 s58 bath dc 0 ac 0
vs59 s59 bath dc 0 ac 0
vs60 s60 bath dc 0 ac 0
vs61 s61 bath dc 0 ac 0
vs62 s62 bath dc 0 ac 0
vs63 s63 bath dc 0 ac 0
vsaturate a0 bath dc 0
vartefact a5 bath dc 0

xe0 s0 e0 electrode noisy={rnoisy}
xe1 s1 e1 electrode noisy={rnoisy}
xe2 s2 e2 electrode noisy={rnoisy}
xe3 s3 e3 electrode noisy={rnoisy}
xe4 s4 e4 electrode noisy={rnoisy}
xe5 s5 e5 electrode noisy={rnoisy}
xe6 s6 e6 electrode noisy={rnoisy}
xe7 s7 e7 electrode noisy={rnoisy}
xe8 s8 e8 electrode noisy={rnoisy}
xe9 s9 e9 electrode noisy={rnoisy}
xe10 s10 e10 electrode noisy={rnoisy}
xe11 s11 e11 electrode noisy={rnoisy}
xe12 s12 e12 electrode noisy={rnoisy}
xe13 s13 e13 electrode noisy={rnoisy}
xe14 s14 e14 electrode noisy={rnoisy}
xe15 s15 e15 electrode noisy={rnoisy}
xe16 s16 e16 electrode noisy={rnoisy}
xe17 s17 e17 electrode noisy={rnoisy}
xe18 s18 e18 electrode noisy={rnoisy}
xe19 s19 e19 electrode noisy={rnoisy}
xe20 s20 e20 electrode noisy={rnoisy}
xe21 s21 e21 electrode noisy={rnoisy}
xe22 s22 e22 electrode noisy={rnoisy}
xe23 s23 e23 electrode noisy={rnoisy}
xe24 s24 e24 electrode noisy={rnoisy}
xe25 s25 e25 electrode noisy={rnoisy}
xe26 s26 e26 electrode noisy={rnoisy}
xe27 s27 e27 electrode noisy={rnoisy}
xe28 s28 e28 electrode noisy={rnoisy}
xe29 s29 e29 electrode noisy={rnoisy}
xe30 s30 e30 electrode noisy={rnoisy}
xe31 s31 e31 electrode noisy={rnoisy}
xe32 s32 e32 electrode noisy={rnoisy}
xe33 s33 e33 electrode noisy={rnoisy}
xe34 s34 e34 electrode noisy={rnoisy}
xe35 s35 e35 electrode noisy={rnoisy}
xe36 s36 e36 electrode noisy={rnoisy}
xe37 s37 e37 electrode noisy={rnoisy}
xe38 s38 e38 electrode noisy={rnoisy}
xe39 s39 e39 electrode noisy={rnoisy}
xe40 s40 e40 electrode noisy={rnoisy}
xe41 s41 e41 electrode noisy={rnoisy}
xe42 s42 e42 electrode noisy={rnoisy}
xe43 s43 e43 electrode noisy={rnoisy}
xe44 s44 e44 electrode noisy={rnoisy}
xe45 s45 e45 electrode noisy={rnoisy}
xe46 s46 e46 electrode noisy={rnoisy}
xe47 s47 e47 electrode noisy={rnoisy}
xe48 s48 e48 electrode noisy={rnoisy}
xe49 s49 e49 electrode noisy={rnoisy}
xe50 s50 e50 electrode noisy={rnoisy}
xe51 s51 e51 electrode noisy={rnoisy}
xe52 s52 e52 electrode noisy={rnoisy}
xe53 s53 e53 electrode noisy={rnoisy}
xe54 s54 e54 electrode noisy={rnoisy}
xe55 s55 e55 electrode noisy={rnoisy}
xe56 s56 e56 electrode noisy={rnoisy}
xe57 s57 e57 electrode noisy={rnoisy}
xe58 s58 e58 electrode noisy={rnoisy}
xe59 s59 e59 electrode noisy={rnoisy}
xe60 s60 e60 electrode noisy={rnoisy}
xe61 s61 e61 electrode noisy={rnoisy}
xe62 s62 e62 electrode noisy={rnoisy}
xe63 s63 e63 electrode noisy={rnoisy}

* control pins through the controller's output impedance
rsel0 ds0 sel0 1k
rsel1 ds1 sel1 1k
rsel2 ds2 sel2 1k
rsel3 ds3 sel3 1k
rsel4 ds4 sel4 1k
rsel5 ds5 sel5 1k
rsel6 ds6 sel6 1k
rsel7 ds7 sel7 1k
rsel8 ds8 sel8 1k
rsel9 ds9 sel9 1k
rsel10 ds10 sel10 1k
rsel11 ds11 sel11 1k
rsel12 ds12 sel12 1k
rsel13 ds13 sel13 1k
rsel14 ds14 sel14 1k
rsel15 ds15 sel15 1k
rsel16 ds16 sel16 1k
rsel17 ds17 sel17 1k
rsel18 ds18 sel18 1k
rsel19 ds19 sel19 1k
rsel20 ds20 sel20 1k
rsel21 ds21 sel21 1k
rsel22 ds22 sel22 1k
rsel23 ds23 sel23 1k
rsel24 ds24 sel24 1k
rsel25 ds25 sel25 1k
rsel26 ds26 sel26 1k
rsel27 ds27 sel27 1k
rsel28 ds28 sel28 1k
rsel29 ds29 sel29 1k
rsel30 ds30 sel30 1k
rsel31 ds31 sel31 1k
rsel32 ds32 sel32 1k
rsel33 ds33 sel33 1k
rsel34 ds34 sel34 1k
rsel35 ds35 sel35 1k
rsel36 ds36 sel36 1k
rsel37 ds37 sel37 1k
rsel38 ds38 sel38 1k
rsel39 ds39 sel39 1k
rsel40 ds40 sel40 1k
rsel41 ds41 sel41 1k
rsel42 ds42 sel42 1k
rsel43 ds43 sel43 1k
rsel44 ds44 sel44 1k
rsel45 ds45 sel45 1k
rsel46 ds46 sel46 1k
rsel47 ds47 sel47 1k
rsel48 ds48 sel48 1k
rsel49 ds49 sel49 1k
rsel50 ds50 sel50 1k
rsel51 ds51 sel51 1k
rsel52 ds52 sel52 1k
rsel53 ds53 sel53 1k
rsel54 ds54 sel54 1k
rsel55 ds55 sel55 1k
rsel56 ds56 sel56 1k
rsel57 ds57 sel57 1k
rsel58 ds58 sel58 1k
rsel59 ds59 sel59 1k
rsel60 ds60 sel60 1k
rsel61 ds61 sel61 1k
rsel62 ds62 sel62 1k
rsel63 ds63 sel63 1k
ren0 den0 en0 1k
ren1 den1 en1 1k
ren2 den2 en2 1k
ren3 den3 en3 1k
ren4 den4 en4 1k
ren5 den5 en5 1k
ren6 den6 en6 1k
ren7 den7 en7 1k
ren8 den8 en8 1k
ren9 den9 en9 1k
ren10 den10 en10 1k
ren11 den11 en11 1k
ren12 den12 en12 1k
ren13 den13 en13 1k
ren14 den14 en14 1k
ren15 den15 en15 1k
ren16 den16 en16 1k
ren17 den17 en17 1k
ren18 den18 en18 1k
ren19 den19 en19 1k
ren20 den20 en20 1k
ren21 den21 en21 1k
ren22 den22 en22 1k
ren23 den23 en23 1k
ren24 den24 en24 1k
ren25 den25 en25 1k
ren26 den26 en26 1k
ren27 den27 en27 1k
ren28 den28 en28 1k
ren29 den29 en29 1k
ren30 den30 en30 1k
ren31 den31 en31 1k
ren32 den32 en32 1k
ren33 den33 en33 1k
ren34 den34 en34 1k
ren35 den35 en35 1k
ren36 den36 en36 1k
ren37 den37 en37 1k
ren38 den38 en38 1k
ren39 den39 en39 1k
ren40 den40 en40 1k
ren41 den41 en41 1k
ren42 den42 en42 1k
ren43 den43 en43 1k
ren44 den44 en44 1k
ren45 den45 en45 1k
ren46 den46 en46 1k
ren47 den47 en47 1k
ren48 den48 en48 1k
ren49 den49 en49 1k
ren50 den50 en50 1k
ren51 den51 en51 1k
ren52 den52 en52 1k
ren53 den53 en53 1k
ren54 den54 en54 1k
ren55 den55 en55 1k
ren56 den56 en56 1k
ren57 den57 en57 1k
ren58 den58 en58 1k
ren59 den59 en59 1k
ren60 den60 en60 1k
ren61 den61 en61 1k
ren62 den62 en62 1k
ren63 den63 en63 1k
rsettle dsettle settle 1k
rgate_reset dgate_reset gate_reset 1k

* the column and its load
xdut VDD VSS e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 settle gate_reset out vcm apus_col64
cload out 0 {cload}
