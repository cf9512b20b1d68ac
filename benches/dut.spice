* dut
* The channel with its output load, 1 pF unless cload is set.
.param cload=1p
xdut e0 e1 e2 e3 e4 e5 e6 e7 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 settle gate_reset out vcm VDD VSS apus_mux
cload out 0 {cload}
