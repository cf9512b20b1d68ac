apus_col64 ripple: site 5 selected on a quiet supply, then with a 20 mVpp square in series with VDD
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_ripple_pins.spice
.include benches/ripple_supply.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* check the operating point, with settle high, no site selected and every site disabled
op
.include benches/col_check.spice

.include benches/ripple_runs.spice
.endc
.end
