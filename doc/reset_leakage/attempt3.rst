Reset leakage, attempt 3: stacked thick-oxide switch
====================================================

The third gate reset switch is two nfet_g5v0d10v5 in series from the site gate to VSS, both with
gate_reset on their gates and l=8 each. The node between them floats, and the two devices share the
10 mV. The figure is the one that the ``gate_leak`` bench reports. It is the switch's off current into its
own return over the pseudo-resistor's current, both with the gate at 10 mV, gate_reset at VSS and gmin
1e-15.

Devices
-------

======== ============================ ====== ====== ===========================================
device   model                        w (um) l (um) connection
======== ============================ ====== ====== ===========================================
xupper   sky130_fd_pr__nfet_g5v0d10v5 0.42   8      site gate to between, body on the return
xlower   sky130_fd_pr__nfet_g5v0d10v5 0.42   8      between to the return
xsingle  sky130_fd_pr__nfet_g5v0d10v5 0.42   8      site gate to its own return, for comparison
xr1, xr2 sky130_fd_pr__pfet_01v8      0.42   4      as in cells/site.spice
======== ============================ ====== ====== ===========================================

Every switch device has as=ad=0.12 and ps=pd=1.42, as in the site, and the two devices of the stack are
given separate diffusions. The follower, current source and bias are left out because none of them carries
current from the gate at DC.

Deck
----

Save the deck as ``attempt3.sp``::

   apus-mux reset leakage, attempt 3: two nfet_g5v0d10v5 in series, w=0.42, l=8 each
   .include corner.spice

   * lower gmin, because the default 1 pS across one junction carries 10 fA at 10 mV,
   * more than the pseudo-resistor's whole current
   .option gmin=1e-15

   * hold the site's pseudo-resistor pair at 10 mV
   vgate g 0 dc 10m
   xr1 g mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xr2 0 mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

   * hold the stack off at 10 mV, lower source and both bodies on one return
   vdrain d 0 dc 10m
   xupper d 0 between r2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xlower between 0 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
   vr2 r2 0 0

   * add one switch alone for comparison
   xsingle d 0 r1 r1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
   vr1 r1 0 0

   .control
   op

   * read the pseudo-resistor's current and the node between the two devices
   let pseudo_fa = -i(vgate) * 1e15
   let between_mv = v(between) * 1e3
   print pseudo_fa between_mv

   * divide each switch's current by it
   let stack_fa = i(vr2) * 1e15
   let stack_ratio = stack_fa / pseudo_fa
   let single_fa = i(vr1) * 1e15
   let single_ratio = single_fa / pseudo_fa
   echo stack switch_fa = $&stack_fa leak_ratio = $&stack_ratio
   echo single switch_fa = $&single_fa leak_ratio = $&single_ratio
   .endc
   .end

Running it
----------

``corner.spice`` is signoff's own model header for each corner. It holds the kit's combined models with the
corner's device, resistor and capacitor parameters and its temperature (27 C at tt, 0 C at ss_cold and
70 C at ff_hot). The ``signoff sim`` run below writes it, together with the ngspice start-up file in
``spice/``. Run from /work/main, with the deck in /tmp/rl_final::

   make layout
   signoff sim signoff/apus_mux.toml gate_leak --corner tt,ss_cold,ff_hot -j 1 --out /tmp/rl_gate_leak
   cd /tmp/rl_final
   for corner in tt ss_cold ff_hot; do
     cp /tmp/rl_gate_leak/spec/gate_leak/$corner/header.spice corner.spice
     SPICE_USERINIT_DIR=/tmp/rl_gate_leak/spice ngspice -b attempt3.sp > attempt3_$corner.log
   done

The ``signoff sim`` run exits with status 1 because the ``reset_leakage`` row fails, so do not run the lines
under ``set -e``. Each log prints ``pseudo_fa``, ``between_mv`` and one line with ``switch_fa`` and
``leak_ratio`` for the stack and for the single switch.

Results
-------

The table gives the switch's off current over the pseudo-resistor's current. The limit is 0.1.

============================= ======== ======== ========
switch                        tt       ss_cold  ff_hot
============================= ======== ======== ========
two in series, l=8 each       0.574    1.51     0.736
one, l=8                      0.642    1.51     0.774
node between (mV)             1.92     0.250    1.32
pseudo-resistor current (fA)  0.0838   0.00718  8.14
============================= ======== ======== ========

The stack lowers the figure by 11 % at tt, 5 % at ff_hot and not measurably at ss_cold. The upper
device's drain junction stays on the gate, and the node between rises to at most 2 mV, so stacking
removes only part of the channel current and none of the junction's.
