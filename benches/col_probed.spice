* col_probed
* Written by cells/col64.py; edit the script, not this file.
* apus_col64 with the pair's gate gn_pair and the LNA's gn_lna brought out apart, so that a probe can
* sit between them, instantiated as xdut in the column's rig. The deck adds the probe between pair and
* lnaside, the supply and the pin drivers.
.subckt apus_col64_probed VDD VSS e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 settle gate_reset out vcm gn_pair gn_lna

* recording sites
xs0 e0 o0 vb en0 gate_reset VDD VSS site
xs1 e1 o1 vb en1 gate_reset VDD VSS site
xs2 e2 o2 vb en2 gate_reset VDD VSS site
xs3 e3 o3 vb en3 gate_reset VDD VSS site
xs4 e4 o4 vb en4 gate_reset VDD VSS site
xs5 e5 o5 vb en5 gate_reset VDD VSS site
xs6 e6 o6 vb en6 gate_reset VDD VSS site
xs7 e7 o7 vb en7 gate_reset VDD VSS site
xs8 e8 o8 vb en8 gate_reset VDD VSS site
xs9 e9 o9 vb en9 gate_reset VDD VSS site
xs10 e10 o10 vb en10 gate_reset VDD VSS site
xs11 e11 o11 vb en11 gate_reset VDD VSS site
xs12 e12 o12 vb en12 gate_reset VDD VSS site
xs13 e13 o13 vb en13 gate_reset VDD VSS site
xs14 e14 o14 vb en14 gate_reset VDD VSS site
xs15 e15 o15 vb en15 gate_reset VDD VSS site
xs16 e16 o16 vb en16 gate_reset VDD VSS site
xs17 e17 o17 vb en17 gate_reset VDD VSS site
xs18 e18 o18 vb en18 gate_reset VDD VSS site
xs19 e19 o19 vb en19 gate_reset VDD VSS site
xs20 e20 o20 vb en20 gate_reset VDD VSS site
xs21 e21 o21 vb en21 gate_reset VDD VSS site
xs22 e22 o22 vb en22 gate_reset VDD VSS site
xs23 e23 o23 vb en23 gate_reset VDD VSS site
xs24 e24 o24 vb en24 gate_reset VDD VSS site
xs25 e25 o25 vb en25 gate_reset VDD VSS site
xs26 e26 o26 vb en26 gate_reset VDD VSS site
xs27 e27 o27 vb en27 gate_reset VDD VSS site
xs28 e28 o28 vb en28 gate_reset VDD VSS site
xs29 e29 o29 vb en29 gate_reset VDD VSS site
xs30 e30 o30 vb en30 gate_reset VDD VSS site
xs31 e31 o31 vb en31 gate_reset VDD VSS site
xs32 e32 o32 vb en32 gate_reset VDD VSS site
xs33 e33 o33 vb en33 gate_reset VDD VSS site
xs34 e34 o34 vb en34 gate_reset VDD VSS site
xs35 e35 o35 vb en35 gate_reset VDD VSS site
xs36 e36 o36 vb en36 gate_reset VDD VSS site
xs37 e37 o37 vb en37 gate_reset VDD VSS site
xs38 e38 o38 vb en38 gate_reset VDD VSS site
xs39 e39 o39 vb en39 gate_reset VDD VSS site
xs40 e40 o40 vb en40 gate_reset VDD VSS site
xs41 e41 o41 vb en41 gate_reset VDD VSS site
xs42 e42 o42 vb en42 gate_reset VDD VSS site
xs43 e43 o43 vb en43 gate_reset VDD VSS site
xs44 e44 o44 vb en44 gate_reset VDD VSS site
xs45 e45 o45 vb en45 gate_reset VDD VSS site
xs46 e46 o46 vb en46 gate_reset VDD VSS site
xs47 e47 o47 vb en47 gate_reset VDD VSS site
xs48 e48 o48 vb en48 gate_reset VDD VSS site
xs49 e49 o49 vb en49 gate_reset VDD VSS site
xs50 e50 o50 vb en50 gate_reset VDD VSS site
xs51 e51 o51 vb en51 gate_reset VDD VSS site
xs52 e52 o52 vb en52 gate_reset VDD VSS site
xs53 e53 o53 vb en53 gate_reset VDD VSS site
xs54 e54 o54 vb en54 gate_reset VDD VSS site
xs55 e55 o55 vb en55 gate_reset VDD VSS site
xs56 e56 o56 vb en56 gate_reset VDD VSS site
xs57 e57 o57 vb en57 gate_reset VDD VSS site
xs58 e58 o58 vb en58 gate_reset VDD VSS site
xs59 e59 o59 vb en59 gate_reset VDD VSS site
xs60 e60 o60 vb en60 gate_reset VDD VSS site
xs61 e61 o61 vb en61 gate_reset VDD VSS site
xs62 e62 o62 vb en62 gate_reset VDD VSS site
xs63 e63 o63 vb en63 gate_reset VDD VSS site

* blind reference site, always enabled, coupled to the bath by 2.57 pF
xsr gref oref vb VDD gate_reset VDD VSS site
xcref1 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcref2 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2

* dummy site for the off gates on mr, its gate on VSS, disabled on its trickle
xsx VSS ox vb VSS VSS VDD VSS site

* mux and input pair
xcol VDD VSS o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47 o48 o49 o50 o51 o52 o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 oref ox sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 mo mr gp gn_pair d1 d2 ts column

* LNA with its deep n-well junction and wire loads, in the channel's order
xddn VSS vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26 $ about 7 x 6 um
xlna mo mr gp gn_lna d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna
cwgn gn_lna VSS 20f
cwgp gp VSS 20f
cwd1 d1 VSS 20f
cwd2 d2 VSS 20f
cwts ts VSS 20f
cwout outl VSS 30f

* low-pass and bias
xlpf outl out vcm settle vbf VDD VSS lpf
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* wire loads between blocks
* vb and gate_reset run the column; select and enable line k runs k pitches from the column's end
cwo0 o0 VSS 25f
cwo1 o1 VSS 25f
cwo2 o2 VSS 25f
cwo3 o3 VSS 25f
cwo4 o4 VSS 25f
cwo5 o5 VSS 25f
cwo6 o6 VSS 25f
cwo7 o7 VSS 25f
cwo8 o8 VSS 25f
cwo9 o9 VSS 25f
cwo10 o10 VSS 25f
cwo11 o11 VSS 25f
cwo12 o12 VSS 25f
cwo13 o13 VSS 25f
cwo14 o14 VSS 25f
cwo15 o15 VSS 25f
cwo16 o16 VSS 25f
cwo17 o17 VSS 25f
cwo18 o18 VSS 25f
cwo19 o19 VSS 25f
cwo20 o20 VSS 25f
cwo21 o21 VSS 25f
cwo22 o22 VSS 25f
cwo23 o23 VSS 25f
cwo24 o24 VSS 25f
cwo25 o25 VSS 25f
cwo26 o26 VSS 25f
cwo27 o27 VSS 25f
cwo28 o28 VSS 25f
cwo29 o29 VSS 25f
cwo30 o30 VSS 25f
cwo31 o31 VSS 25f
cwo32 o32 VSS 25f
cwo33 o33 VSS 25f
cwo34 o34 VSS 25f
cwo35 o35 VSS 25f
cwo36 o36 VSS 25f
cwo37 o37 VSS 25f
cwo38 o38 VSS 25f
cwo39 o39 VSS 25f
cwo40 o40 VSS 25f
cwo41 o41 VSS 25f
cwo42 o42 VSS 25f
cwo43 o43 VSS 25f
cwo44 o44 VSS 25f
cwo45 o45 VSS 25f
cwo46 o46 VSS 25f
cwo47 o47 VSS 25f
cwo48 o48 VSS 25f
cwo49 o49 VSS 25f
cwo50 o50 VSS 25f
cwo51 o51 VSS 25f
cwo52 o52 VSS 25f
cwo53 o53 VSS 25f
cwo54 o54 VSS 25f
cwo55 o55 VSS 25f
cwo56 o56 VSS 25f
cwo57 o57 VSS 25f
cwo58 o58 VSS 25f
cwo59 o59 VSS 25f
cwo60 o60 VSS 25f
cwo61 o61 VSS 25f
cwo62 o62 VSS 25f
cwo63 o63 VSS 25f
cwor oref VSS 25f
cwvb vb VSS 256f
cwgr gate_reset VSS 256f
cwol outl VSS 20f
cwsel0 sel0 VSS 10f
cwen0 en0 VSS 10f
cwsel1 sel1 VSS 14f
cwen1 en1 VSS 14f
cwsel2 sel2 VSS 18f
cwen2 en2 VSS 18f
cwsel3 sel3 VSS 22f
cwen3 en3 VSS 22f
cwsel4 sel4 VSS 26f
cwen4 en4 VSS 26f
cwsel5 sel5 VSS 30f
cwen5 en5 VSS 30f
cwsel6 sel6 VSS 34f
cwen6 en6 VSS 34f
cwsel7 sel7 VSS 38f
cwen7 en7 VSS 38f
cwsel8 sel8 VSS 42f
cwen8 en8 VSS 42f
cwsel9 sel9 VSS 46f
cwen9 en9 VSS 46f
cwsel10 sel10 VSS 50f
cwen10 en10 VSS 50f
cwsel11 sel11 VSS 54f
cwen11 en11 VSS 54f
cwsel12 sel12 VSS 58f
cwen12 en12 VSS 58f
cwsel13 sel13 VSS 62f
cwen13 en13 VSS 62f
cwsel14 sel14 VSS 66f
cwen14 en14 VSS 66f
cwsel15 sel15 VSS 70f
cwen15 en15 VSS 70f
cwsel16 sel16 VSS 74f
cwen16 en16 VSS 74f
cwsel17 sel17 VSS 78f
cwen17 en17 VSS 78f
cwsel18 sel18 VSS 82f
cwen18 en18 VSS 82f
cwsel19 sel19 VSS 86f
cwen19 en19 VSS 86f
cwsel20 sel20 VSS 90f
cwen20 en20 VSS 90f
cwsel21 sel21 VSS 94f
cwen21 en21 VSS 94f
cwsel22 sel22 VSS 98f
cwen22 en22 VSS 98f
cwsel23 sel23 VSS 102f
cwen23 en23 VSS 102f
cwsel24 sel24 VSS 106f
cwen24 en24 VSS 106f
cwsel25 sel25 VSS 110f
cwen25 en25 VSS 110f
cwsel26 sel26 VSS 114f
cwen26 en26 VSS 114f
cwsel27 sel27 VSS 118f
cwen27 en27 VSS 118f
cwsel28 sel28 VSS 122f
cwen28 en28 VSS 122f
cwsel29 sel29 VSS 126f
cwen29 en29 VSS 126f
cwsel30 sel30 VSS 130f
cwen30 en30 VSS 130f
cwsel31 sel31 VSS 134f
cwen31 en31 VSS 134f
cwsel32 sel32 VSS 138f
cwen32 en32 VSS 138f
cwsel33 sel33 VSS 142f
cwen33 en33 VSS 142f
cwsel34 sel34 VSS 146f
cwen34 en34 VSS 146f
cwsel35 sel35 VSS 150f
cwen35 en35 VSS 150f
cwsel36 sel36 VSS 154f
cwen36 en36 VSS 154f
cwsel37 sel37 VSS 158f
cwen37 en37 VSS 158f
cwsel38 sel38 VSS 162f
cwen38 en38 VSS 162f
cwsel39 sel39 VSS 166f
cwen39 en39 VSS 166f
cwsel40 sel40 VSS 170f
cwen40 en40 VSS 170f
cwsel41 sel41 VSS 174f
cwen41 en41 VSS 174f
cwsel42 sel42 VSS 178f
cwen42 en42 VSS 178f
cwsel43 sel43 VSS 182f
cwen43 en43 VSS 182f
cwsel44 sel44 VSS 186f
cwen44 en44 VSS 186f
cwsel45 sel45 VSS 190f
cwen45 en45 VSS 190f
cwsel46 sel46 VSS 194f
cwen46 en46 VSS 194f
cwsel47 sel47 VSS 198f
cwen47 en47 VSS 198f
cwsel48 sel48 VSS 202f
cwen48 en48 VSS 202f
cwsel49 sel49 VSS 206f
cwen49 en49 VSS 206f
cwsel50 sel50 VSS 210f
cwen50 en50 VSS 210f
cwsel51 sel51 VSS 214f
cwen51 en51 VSS 214f
cwsel52 sel52 VSS 218f
cwen52 en52 VSS 218f
cwsel53 sel53 VSS 222f
cwen53 en53 VSS 222f
cwsel54 sel54 VSS 226f
cwen54 en54 VSS 226f
cwsel55 sel55 VSS 230f
cwen55 en55 VSS 230f
cwsel56 sel56 VSS 234f
cwen56 en56 VSS 234f
cwsel57 sel57 VSS 238f
cwen57 en57 VSS 238f
cwsel58 sel58 VSS 242f
cwen58 en58 VSS 242f
cwsel59 sel59 VSS 246f
cwen59 en59 VSS 246f
cwsel60 sel60 VSS 250f
cwen60 en60 VSS 250f
cwsel61 sel61 VSS 254f
cwen61 en61 VSS 254f
cwsel62 sel62 VSS 258f
cwen62 en62 VSS 258f
cwsel63 sel63 VSS 262f
cwen63 en63 VSS 262f
.ends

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
xdut VDD VSS e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 settle gate_reset out vcm pair lnaside apus_col64_probed
cload out 0 {cload}
