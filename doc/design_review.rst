Design review
=============

The plan was reviewed by reading, before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below is a failing case that was worked through by hand. The
plan carries every fix. The last column names the bench or run that covers the case, and says so where
that bench does not exist yet. Rows C1 to C5 come from a later review of the plan's gate reset, scan and
column sections, made the same way with the built channel at hand. C1 and C2 were confirmed on the channel
with the core extracted before the gate reset was added. D1 comes from a review of the column's enables and
the drawn blocks, and D2 and D3 from the same review. L1 was found by the drawn LNA's own LVS run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A settle switch across the reference-side C2 pulls gp to VSS on every settle pulse. gp then
       recovers through its pseudo-resistor in about 2 s, so the channel is dead after each site change.
     - Serious
     - The gp switch and pseudo-resistor go to vcm_lna. The gn switch stays across C2 (gn to out).
     - ``channel`` (site change with break, make and settle, gain measured after it, and
       ``settle_offset_mv`` 10 us after settle falls)
   * - S2
     - Reset released at the end of a 10 us supply ramp and a request at 11 us let settle fall at 16 us,
       while the bias can take up to 100 us at ss_cold. The sites then move by their Vsg with settle open
       and the LNA saturates for seconds. SETTLE of 50 cycles left no margin on the 5 us needed.
     - Serious
     - After reset the controller holds settle high and ignores requests for 1200 cycles (120 us).
       SETTLE (default 60, now 100 for the gate reset) counts from the make.
     - ``ctrl`` bench (``ctrl_bench``), which asserts both rules against a reference model, and the
       ``channel`` bench, where the controller itself drives the pins. The planted fault
       ``settle_from_break`` counts settle from the break and must fail ``ctrl_bench``.
   * - S3
     - With a pfet_01v8 input pair the LPF would sit at 0.36 V at ss_cold, so its nfet MOS capacitors
       would be below threshold, nonlinear, and f_high would be luck.
     - Serious
     - pfet_01v8_lvt in the LNA pair, the transmission gates and the OTA loads. The LPF is AC-coupled
       into its own vcm (about 1.1 V) with NMOS-input OTAs, and its MOS capacitors sit at least 0.4 V
       above threshold.
     - ``ac`` (f_high at every corner), the ``lpf`` block bench (row ``lpf_cap_overdrive``), the crossings
   * - M1
     - The f_high spread assumed that the oxide corner moves the MOS capacitance. The kit scales only the
       overlap capacitance.
     - Minor
     - The filter's gm tracks 1/R of the bias, so f_high spreads as res_high_po with its temperature
       coefficient, 0.871 to 1.122 of typical.
     - ``ac`` at every corner and the crossings
   * - M2
     - A transmission gate passes the site level (near 1.1 V at ss_cold) through one device, where the
       nfet is off and a pfet_01v8 barely conducts. R_on could reach 28 kOhm (2.2 uVrms).
     - Minor
     - pfet_01v8_lvt in the gates, sized for at most 1.4 kOhm at both extreme corners.
     - ``noise`` at every corner
   * - M3
     - The pseudo-resistor noise line counted one site and left out the LNA's two pseudo-resistors.
     - Minor
     - Site pseudo-resistors at least 400 GOhm and LNA ones at least 1 TOhm at ff_hot, each in the budget.
     - ``noise`` at ff_hot
   * - M4
     - The simulator's 1 pS gmin sets the DC level of the pseudo-resistor-biased nodes, and a failed
       operating point silently becomes a transient one.
     - Minor
     - Every deck checks gp, gn and the LPF input against their common modes and stops with an error
       beyond 20 mV. The pseudo-resistor benches are run once at gmin 1e-15.
     - The operating-point check in every deck. The gmin run is recorded in the design notes.
   * - M5
     - settle does not clear an overload held on a site gate. The gate relaxes through its
       pseudo-resistor in 0.5 s to 27 s.
     - Minor
     - No claim that settle recovers an overload. The datasheet states the recovery time.
     - The ``overload`` bench at every corner, a 0.3 V electrode step on transistors beside the model's
       curve, and the model's recovery times in the ``model`` bench, both in the datasheet
   * - M6
     - The flow rows judged setup only at the slow corner and hold only at the fast one.
     - Minor
     - The flow script prints each figure as the worse of both corners.
     - ``flow`` (``flow_setup_slack`` and ``flow_hold_slack``)
   * - M7
     - The electrode-coupling line was optimistic (2.57/(2.57 + 0.15) is -0.49 dB).
     - Minor
     - At most 0.12 pF on the site gate.
     - ``ac`` and ``channel`` gain at every corner
   * - R1
     - The loop was checked only with settle low. With settle high gn is shorted to out, the feedback
       factor is near 1 and the loop crosses over about 100 times higher, with C1 and the follower's
       output resistance on the output.
     - Serious
     - ``loop`` opens the loop in both states, with the selected site and C1 connected, and prints the
       lower margin as ``pm_deg``. The second stage is sized for the settle state.
     - ``loop`` at every corner (``lna_phase_margin``, and ``lna_phase_margin_settle`` for the settle-high
       state alone)
   * - R2
     - The handshake of ``go`` and ``busy`` was undefined while the controller ignores requests. A request
       made while busy was low during the start-up wait would be lost, and a request during a settle
       time could restart the change or be dropped.
     - Serious
     - busy is high whenever go is ignored: for the 1200 cycles after reset and through each change.
       go is a one-cycle pulse, accepted only while busy is low.
     - ``ctrl`` bench, with go during the start-up hold and go during a change among its directed cases
   * - C1
     - An electrode overload holds a site gate 0.3 V up. At ss_cold the follower's source rises with it and
       leaves the site current source in triode, while the reference site stays saturated, so the supply
       rejection falls to 30.7 dB while the gain still reads 39.97 dB.
     - Serious
     - A gate reset switch from every site gate, the reference too, to VSS, driven by ``gate_reset``. The
       controller holds it high from each break until RELEASE cycles (20) before settle falls.
     - ``regain`` at every corner, with +0.3 and -0.3 V steps (``regain_gate``, ``regain_gain``,
       ``regain_psrr``, and ``select_gate`` for the first make after power-up). ``gate_leak`` shows the
       switch's off current (``reset_leakage``, pending) and its capacitance (``reset_gate_cap``)
   * - C2
     - The site gates do not start at VSS. At the end of the supply ramp every gate, the reference too, sits
       0.23 to 0.27 V up and relaxes only through its pseudo-resistor. No deck saw it, since every one
       started from an operating point.
     - Serious
     - ``gate_reset`` is high from reset through the start-up hold.
     - ``startup`` at every corner (``startup_gate``), with ``gate_reset`` driven as the controller drives
       it. The planted fault ``reset_to_mid`` returns the switch to the pseudo-resistor's midpoint and must
       fail ``startup_gate``. The ``ctrl`` bench checks the pin's timing against the reference model
   * - C3
     - Fully disabled column sites let their sources fall 0.3 to 0.55 V below mo, which forward-biases the
       off gate's p+ diffusion at mo into its n-well on the site side. Each disabled site then couples to
       mo at about -60 dB, and all 63 in phase at about -22 dB at ff_hot.
     - Serious
     - A disabled site keeps a trickle of a quarter of its current, so its source moves about 0.07 V, and
       the column's decks stop if a disabled output is more than 0.1 V below mo.
     - Every column deck but ``idd`` checks the sites' outputs against mo at its operating point and stops
       with an error over 0.1 V. ``trickle_fall`` holds the largest fall at every corner (``idd``, which
       prints it without stopping, so that the row reads it), ``xtalk_1k``
       drives all 63 disabled sites in phase (``xtalk``), both in ``signoff/apus_col64.toml``. The planted
       fault ``trickle_off`` draws the trickle device off and must fail ``trickle_fall``
   * - C4
     - A column site enabled only one visit in 32 has its gate pulled toward VSS on average by its
       pseudo-resistor, so at its visit the gate sits near k times its source's fall (k up to 0.33).
     - Serious
     - The trickle current, and the gate reset at every make.
     - The column's ``channel`` bench at every corner (``select_gate``): the controller in ``d_cosim``
       enables site 5 at its break after 1 ms on its trickle, and the gate is read 100 us after the make.
       The column's ``startup`` reads all 65 gates after the start-up hold (``startup_gate``). The
       column's ``scan`` at every corner (``scan_gate``) reads each measured site's gate 100 us after its
       make, each site enabled one visit ahead, at 1.96 to 3.04 mV, and ``make col-scan-full`` reads all 64
       (``doc/col_scan_full.rst``). Enabling each site only at its own break moved those offsets by under
       0.01 mV, so the gate reset carries the fix
   * - C5
     - WAIT assumed a linear filter. After a visit that drove the output to a rail, the filter's integrators
       slew back at their tail current, about 3 mV/us at ss_cold, and still hold about 16 mV when a 200 us
       WAIT ends.
     - Serious
     - WAIT covers the slewing case. It was found to need up to 320 us at ss_cold and is 4000 cycles
       (400 us).
     - ``scan`` at every corner (``scan_gain`` and ``scan_other``), whose first visit drives out to its
       lower rail ahead of the measured visits. It prints ``scan_wait_us``, the shortest wait that would
       have held every window at -60 dB. Run once at the crossings (``doc/crossings.rst``). On the column,
       whose mo carries 64 gates, the column's ``scan`` at every corner (``scan_gain``, ``scan_other``)
       after a visit that ends 0.79 to 0.81 V below vcm, with a shortest wait of 210 to 310 us in 1 ms
       windows, and ``make col-scan-full`` with 2 ms windows (200 to 310 us). ``scan_residual_model``
       holds the slewing model to the transistors within 3 dB at tt
   * - D1
     - C5's first fix returned the filter's integrators to vcm during settle. vcm is the bias's resistor
       string, about 1.1 MOhm with 30 fF, so the integrators' 43.5 pF of charge drags it by almost the
       whole offset and leaves the filter 0.4 to 0.5 V off vcm after settle.
     - Serious
     - No switch returns the integrators to vcm. WAIT covers a rail-driven visit.
     - ``scan`` at every corner, as for C5, on the eight-site channel, and the column's ``scan`` at every
       corner (``scan_gain``, ``scan_other``), whose visit after the rail-driven one holds its gain and
       keeps every other tone under -80 dB with no switch on the integrators
   * - D2
     - The controller widened to 64 selects and enables synthesizes to 4,160 to 6,002 um^2, 65 to 94 % of
       the 8-site flow's 80 x 80 um core against its 0.60 placement density, so placement would fail.
     - Minor
     - SITES = 64 goes through the flow as a run of its own (``flow/config64.mk``), on a 166 x 166 um die
       with a 146 x 146 um core, 41 % used after synthesis. The 8-site run is unchanged.
     - ``flow64`` in ``signoff/apus_col64.toml`` (``flow_violations``, ``flow_setup_slack``,
       ``flow_hold_slack``), and ``ctrl64`` (``ctrl_bench``, ``ctrl_reset``) at SITES = 64
   * - D3
     - With a trickle of a tenth, an unselected, disabled site whose electrode stepped by -0.3 V sits about
       0.43 V below mo at ff_hot. The off gate's drain on mo then conducts into that site's n-well and
       couples it in at -64 to -53 dB against the -60 dB limit.
     - Minor
     - A trickle of a quarter (about 1 uA), and the decks' guard at 0.1 V.
     - ``xtalk_step`` at every corner (``xtalk_step`` row): the site's source steps by -0.3 V in a transient
       and its 1 kHz tone is fitted at the output against the selected site's gain
   * - L1
     - The drawn LNA fails LVS against ``cells/lna.spice``, which holds six ideal wire loads and ``xddn``,
       a deep n-well junction that extraction returns as no device.
     - Minor
     - Both moved unchanged to the top cells.
     - ``signoff/lna.toml``: DRC, LVS and ``lna_gain`` at every corner
