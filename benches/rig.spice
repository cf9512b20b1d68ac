* rig
* The whole channel as a user connects it: an electrode model on every site, the bath through its
* reference electrode, and select, settle and gate_reset pins through 1 kOhm. The decks add the channel, the
* supply and the pin drivers. The electrolyte is noiseless unless rnoisy=1.
.param rnoisy=0
vss VSS 0 0

* bath and its reference electrode
rbath bath 0 1k noisy={rnoisy}

* electrodes, each driven by its own extracellular source
vs0 s0 a0 dc 0 ac 0
vs1 s1 bath dc 0 ac 0
vs2 s2 bath dc 0 ac 0
vs3 s3 a3 dc 0 ac 0
vs4 s4 bath dc 0 ac 0
vs5 s5 bath dc 0 ac 0
vs6 s6 bath dc 0 ac 0
vs7 s7 bath dc 0 ac 0

* artefacts in series with the sources of site 3, which the regain bench steps, and of site 0, which the
* scan bench steps to drive the output to a rail
vartefact a3 bath dc 0
vsaturate a0 bath dc 0

* the electrode models
xe0 s0 e0 electrode noisy={rnoisy}
xe1 s1 e1 electrode noisy={rnoisy}
xe2 s2 e2 electrode noisy={rnoisy}
xe3 s3 e3 electrode noisy={rnoisy}
xe4 s4 e4 electrode noisy={rnoisy}
xe5 s5 e5 electrode noisy={rnoisy}
xe6 s6 e6 electrode noisy={rnoisy}
xe7 s7 e7 electrode noisy={rnoisy}

* control pins through the controller's output impedance
rsel0 ds0 sel0 1k
rsel1 ds1 sel1 1k
rsel2 ds2 sel2 1k
rsel3 ds3 sel3 1k
rsel4 ds4 sel4 1k
rsel5 ds5 sel5 1k
rsel6 ds6 sel6 1k
rsel7 ds7 sel7 1k
rsettle dsettle settle 1k
rgate_reset dgate_reset gate_reset 1k
