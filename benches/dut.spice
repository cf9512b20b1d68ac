* dut
* The channel with 1 pF on its output.
xdut e0 e1 e2 e3 e4 e5 e6 e7 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 settle out vcm VDD VSS apus_mux
cload out 0 1p
