Reset leakage, attempt 2: thick-oxide switch
============================================

The second gate reset switch is a single nfet_g5v0d10v5 from the site gate to VSS, with gate_reset on its
gate. Six lengths were tried at the minimum width, and l=8 is the switch kept in cells/site.spice. The figure
is the one that the ``gate_leak`` bench reports. It is the switch's off current into its own return over the
pseudo-resistor's current, both with the gate at 10 mV, gate_reset at VSS and gmin 1e-15.

Devices
-------

======== ============================ ====== =========================== ==============================
device   model                        w (um) l (um)                      drain and source
======== ============================ ====== =========================== ==============================
switch   sky130_fd_pr__nfet_g5v0d10v5 0.42   4, 6, 8, 12, 16, 20         as=ad=0.12, ps=pd=1.42
junction sky130_fd_pr__nfet_g5v0d10v5 0.42   8                           both diffusions at 10 mV
xr1, xr2 sky130_fd_pr__pfet_01v8      0.42   4                           as in cells/site.spice
======== ============================ ====== =========================== ==============================

The junction device has its drain and source both at 10 mV, so half of its current is one drain junction.
The follower, current source and bias are left out because none of them carries current from the gate at
DC.

Deck
----

Save the deck as ``attempt2.sp``::

   apus-mux reset leakage, attempt 2: one nfet_g5v0d10v5, w=0.42, l from 4 to 20
   .include corner.spice

   * lower gmin, because the default 1 pS across one junction carries 10 fA at 10 mV,
   * more than the pseudo-resistor's whole current
   .option gmin=1e-15

   * hold the site's pseudo-resistor pair at 10 mV
   vgate g 0 dc 10m
   xr1 g mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xr2 0 mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

   * hold each switch off at 10 mV, source and body on its own return
   vdrain d 0 dc 10m
   xs1 d 0 r1 r1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xs2 d 0 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xs3 d 0 r3 r3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xs4 d 0 r4 r4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xs5 d 0 r5 r5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
   xs6 d 0 r6 r6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
   vr1 r1 0 0
   vr2 r2 0 0
   vr3 r3 0 0
   vr4 r4 0 0
   vr5 r5 0 0
   vr6 r6 0 0

   * put both diffusions on the drain, so half the current is one drain junction
   xj d 0 d rj sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
   vrj rj 0 0

   .control
   op

   * read the pseudo-resistor's current
   let pseudo_fa = -i(vgate) * 1e15
   print pseudo_fa

   * divide each switch's current by it
   set lengths = ( 4 6 8 12 16 20 )
   foreach index 1 2 3 4 5 6
     let switch_fa = i(vr$index) * 1e15
     let ratio = switch_fa / pseudo_fa
     echo l=$lengths[$index] switch_fa = $&switch_fa leak_ratio = $&ratio
   end

   * halve the junction device's current
   let junction_fa = i(vrj) * 1e15 / 2
   let junction_ratio = junction_fa / pseudo_fa
   echo junction junction_fa = $&junction_fa leak_ratio = $&junction_ratio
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
     SPICE_USERINIT_DIR=/tmp/rl_gate_leak/spice ngspice -b attempt2.sp > attempt2_$corner.log
   done

The ``signoff sim`` run exits with status 1 because the ``reset_leakage`` row fails, so do not run the lines
under ``set -e``. Each log prints ``pseudo_fa`` and one line with ``switch_fa`` and ``leak_ratio`` for every
device.

Results
-------

The table gives the switch's off current over the pseudo-resistor's current. The limit is 0.1.

============================= ======== ======== ========
switch                        tt       ss_cold  ff_hot
============================= ======== ======== ========
l=4                           2.42     1.93     2.26
l=6                           0.933    1.59     1.02
l=8                           0.642    1.51     0.774
l=12                          0.468    1.47     0.632
l=16                          0.422    1.45     0.592
l=20                          0.402    1.45     0.575
drain junction alone          0.361    1.44     0.539
pseudo-resistor current (fA)  0.0838   0.00716  8.14
============================= ======== ======== ========

The bench itself gives the figures below for the kept switch in the site. Its command is
``signoff sim signoff/apus_mux.toml gate_leak --corner tt,ss_cold,ff_hot``, run above with one job and
its output in /tmp/rl_gate_leak.

============================= ======== ======== ========
l=8 in the site               tt       ss_cold  ff_hot
============================= ======== ======== ========
reset_leak_fa                 0.0538   0.01085  6.301
pseudo_leak_fa                0.08377  0.007137 8.137
leak_ratio                    0.6423   1.52     0.7744
============================= ======== ======== ========

The switch current is the same in the deck and in the bench. At ss_cold the pseudo-resistor carries only
about 7 aA, which ngspice's default solver resolves to about half a percent, and the value moves with the
rest of the netlist. This is why the deck reads 1.51 for l=8 where the bench reads 1.52.

At tt the thick-oxide drain junction leaks about a sixth of the thin-oxide one (attempt 1), so the channel
sets the figure up to about l=8 and the junction beyond, where it holds about a third of the pseudo-resistor's
current. At ss_cold the deck's gmin across that junction alone carries 0.01 fA at 10 mV, more than the
pseudo-resistor's whole current, so no length brings the figure below 1.4 there.
