* electrode
* Electrolyte-oxide interface of one recording site, after the paper "Detection of <12 uVrms Extracellular
* Action Potential and Local Field Potential by Optimum Design of a Single Pixel Electrolyte-Oxide-MOSFET
* Interface in CMOS 28 nm", Section 2 and Table 1: the electrolyte's spreading resistance R_E, then the
* diffuse layer C_D, the Helmholtz layer C_H and the oxide C_T in series (2.57 pF from s to the plate e).
* Set noisy=0 to take the electrolyte's 4kTR noise out of a .noise run.
.subckt electrode s e noisy=1
re s n1 125k noisy={noisy}
cd n1 n2 35.9p
ch n2 n3 17.3p
ct n3 e 3.3p

* Give the floating plates a DC path far above every impedance of the site, so the operating point solves.
rd n1 n2 1e18 noisy=0
rh n2 n3 1e18 noisy=0
rt n3 e 1e18 noisy=0
.ends
