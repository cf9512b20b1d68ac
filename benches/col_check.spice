* col_check
* The operating-point lines of col_fall, and a stop on fall_v. A disabled site more than 0.1 V below mo
* would forward-bias the off gate's drain at mo into that site's n-well, and no figure of the run would
* mean what its row says.
.include benches/col_fall.spice
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo or mr"
end
