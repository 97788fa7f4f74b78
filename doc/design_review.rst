Design review
=============

The findings below come from concrete cases worked through the plan before any circuit was drawn, at the
worst corners with real loads, and from its budgets recomputed. Each one failed a case in the plan, and the plan
was changed for it. The last column names the testbench or run that now covers the finding; where that run is
not built yet, the finding is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain is referred to the pin voltage, so gm cancels except through its share s of the input resistance
       (about 0.8). The trim moves the gain by only -0.5 to +0.3 dB, and with a tank Q of 5 both process extremes
       land 1.2 to 1.6 dB below typical, so the trimmed spread came out 2.4 to 2.7 dB against 2 dB.
     - serious
     - Gain, trim and spread budgeted pin-referred. The tank is held passively (loaded Q near 4 with a named
       shunt resistor, MIM no more than 40% of its capacitance, centred at typical). The trim is a fine correction.
     - ``lna_gain`` at codes 0, 8 and 15 at the three corners (design notes), ``trim`` at every corner and
       sample, the two spread goals
   * - 2
     - Constant-gm bias scales every IR drop as 1/(mu R), so the worst headroom is fast, 85 C and 1.62 V. A 0.5 V
       mixer load drop there becomes 0.86 to 1.04 V, the switches enter triode and the follower's sink falls
       under 0.2 V.
     - serious
     - Transconductors in moderate inversion, mixer load drop 0.45 V or less at that crossing, switch gates
       biased from a transconductor and switch replica.
     - ``saturation_fast_hot`` (project row, ``startup`` at ff_hot and 1.62 V) beside the locked
       ``saturation`` row
   * - 3
     - Each part was trimmed and evaluated only at its own corner's supply and temperature, so drift over supply
       and temperature never entered the spread.
     - serious
     - The trim testbench evaluates the picked code and the mid code at 1.62 and 1.98 V by -40 and 85 C in one
       ngspice process.
     - ``trim``: four ``gain_db`` and four ``untrimmed_gain_db`` values a run
   * - 4
     - The procedure refused only a missing or non-finite reading. Zero, negative, millivolts read as volts
       and a dead half of the chain each picked code 0 or 15 and shipped a failing part.
     - serious
     - Non-positive readings and any reading whose implied error lies more than 1 dB beyond the codes' reach
       are refused.
     - ``tests/test_trim.py`` with ``tests/cases/trim_readings.json``
   * - 5
     - The noise budget left out the tank (F - 1 near 1 at Rp of 400 ohms), and the LNA gain was 5 dB low, so
       the chain IIP3 cascaded to -22.7 dBm against -20 dBm.
     - serious
     - Rp near 900 ohms, LNA +21 dB, degenerated mixer transconductor, chain 17 dB.
     - ``noise`` at three corners; ``model`` rows ``iip3`` (mid code) and ``iip3_top_code`` (code 15) at
       three corners, checked once against the ``two_tone`` testbench
   * - 6
     - The pad capacitance was taken as part of Ct, but it is a shunt ahead of the DC block. Sized that way,
       S11 reaches -7.8 dB at fast and code 15.
     - minor
     - The match is sized over the whole network from pin to gate.
     - ``s11`` at every code and corner
   * - 7
     - One mismatch draw across the trim's read and evaluations was to be shown by printing a device
       threshold, but an extracted netlist renumbers devices.
     - minor
     - One ngspice process through its shared library keeps one draw by construction.
     - ``trim``
   * - 8
     - The start-up ratio can't see a start-up circuit that never turns off, since its extra current raises
       the ratio.
     - minor
     - The start-up's own current after the ramp is a project row, under 1 uA.
     - ``startup_current`` (project row) and the planted fault ``tests/faults/no_startup.patch``
   * - 9
     - A 10 us ramp with the LO running costs minutes a sample, and one fast ramp misses a slow-ramp failure.
     - minor
     - Ramps of 10 us and 1 ms with the LO off, then 30 ns with the LO on, margins from named nets.
     - ``startup``, ten samples at ss_cold
   * - 10
     - 300 ns chain transients put the trim testbench alone near 33 CPU minutes before mismatch and
       extraction.
     - minor
     - 120 ns transients with the Fourier window over the last 100 ns, since the gain settles within
       0.001 dB in 10 ns (design notes, Testbenches).
     - CI run time, printed by ``.ci/run``
   * - 11
     - The tank could not reach its loaded Q without a resistor that the plan did not name.
     - minor
     - A res_high_po shunt across each tank, in ``lna``.
     - ``chain``, ``noise``

Second review
-------------

These cases were found by reading the plan and the specification, and each was then run as the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The gain-spread budget leaves out the tank's shunt resistor, which constant-gm bias does not cancel. At
       +/-15% it moves Rp by +0.6/-0.7 dB while gm tracking returns only about 0.25 dB through s.
     - serious
     - Rp was re-split between spiral and shunt (Ld 10 nH, shunt 1.7 kohm, each about half the loss), so the
       resistor's pull on Rp offsets its pull on gm. The LNA's pin-to-tank gain at mid code stays within 0.67 dB
       over the three corners and both supply ends (design notes). With the Q path the tank is Ld 8 nH and a
       3.2 kohm shunt beside both mixers, the spiral taking about two thirds of the loss, and the gain at
       2.40 GHz spans 1.6 dB over the three corners (design notes, Quadrature LO path); the trim covers it.
     - ``lna_gain`` at the three corners; the spread goals
   * - 13
     - The trim reading is taken against a fixed -40 dBm source, so it is source-referred while the gain is
       pin-referred. A corner part can move the two in opposite directions, and the procedure then moves the code
       the wrong way.
     - serious
     - The map from reading to code comes from the model's process corners and mismatch samples at 27 C and
       1.8 V, which carry the pin error of each part. The goal ``trim_spread_gain_db`` requires the trimmed
       spread to be no wider than the untrimmed one over everything, and ``trim_spread_corners_gain_db`` over the
       process corners alone.
     - ``trim`` at every corner and sample, the two goals; ``make trim-table``
   * - 14
     - Removing the wire loads of a drawn cell would also remove wires that are never drawn (core to spirals,
       coupling capacitors and mixer), and the tank would sit about 5% low on silicon.
     - serious
     - Parents keep two sets of wire loads: ``cw_in_*`` for wiring inside a leaf cell that will be drawn, and
       ``cw_route_*`` for wiring between cells and passives. Only the first goes when a cell is drawn.
     - ``circuits/lna.spice``, ``circuits/mixer.spice``, ``circuits/frontend.spice``

Third review
------------

These cases were run at the crossings and trim codes that the signed-off rows of the schematic chain did not
reach. Each was mended at its cause and kept as a row of the project's own. The crossings of every block's
shortest testbench, run afterwards on the extracted cores, are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - LNA noise figure at slow process and 85 C was 6.94 dB at 1.62 V and code 8, 8.22 dB at code 0, and 5.74
       dB at typical, 85 C. Constant-gm bias holds gm, so F - 1 grows with absolute temperature, and the locked
       row runs slow process only when cold.
     - serious
     - A 5 nH gate spiral in series with the bond wire lets Ct fall from 0.66 to about 0.4 pF, with Cex of
       0.2 pF and Ls of 2.7 nH, and the mixer's current sinks became resistors, which inject less noise back
       into the tank. The design notes give the attempts and the figures.
     - ``noise_figure_hot`` (slow and typical, 85 C, both supplies), ``noise_figure_trimmed`` and
       ``noise_figure_trimmed_mismatch`` (the trimmed part at its own code, 1.62 and 1.98 V by -40 and 85 C)
   * - 16
     - The trim moved the process corners the wrong way (slow to code 12, fast to code 5), because at a corner
       the reading's pin error moved while the pin-referred gain barely did.
     - serious
     - The gate spiral made the gain follow gm more. The procedure's map now comes from the model's corners and
       samples together: a gain correction of 0.717 dB per dB of reading error, fitted over 3 process corners
       and 12 mismatch samples, and the typical part's gain against code.
     - ``trim`` at every corner and sample, the goal ``trim_spread_corners_gain_db``
   * - 17
     - The bias replica's cascode left saturation at fast process and 85 C at high codes (24 mV at code 15 and
       1.62 V, -21 mV at 1.98 V), because the whole trim current dropped across the level-shift resistor.
     - serious
     - Only the 19 fixed units of the trim mirror pass through the level shift, and the switched units join
       the gate line below it, so the shift no longer moves with code.
     - ``saturation_codes_slow_cold`` (codes 0 and 15, ten samples) and ``saturation_codes_fast_hot``
       (codes 0 and 15, 1.62 V), from the ``saturation`` testbench
   * - 18
     - The tank peaked at 2.395 GHz at typical and 2.37 GHz at slow, so 10% more tank capacitance cost 0.8 to
       1.1 dB at the 2.40 GHz tone.
     - minor
     - The tank is centred at 2.44 GHz on the extracted core, with each MIM's metal3 plate and its estimated
       bottom-plate load on the node that can bear it.
     - ``tank_centre`` (tank peak from 2.40 to 2.48 GHz at every corner), ``lna_gain`` at 2.40, 2.44 and
       2.48 GHz in the design notes
   * - 19
     - The chain gain rose 0.56 to 0.64 dB from 1.62 to 1.98 V at a fixed code, because the reference's outputs
       rose 4.5 to 11% with the supply.
     - minor
     - LVT cascodes hold the reference's nfet drains, the reference sinks the mixer's bias straight from its
       pfet mirror, and the mirrors that stay are longer. The term fell to 0.31 dB on the extracted cores, and the
       LNA's own part keeps it just over 0.3 dB, so the row is open on ``signoff/pending``.
     - ``supply_term`` (typical, code 8, from the ``trim`` testbench), the reference's output current against
       supply in the design notes
   * - 20
     - The stability testbench stopped at 10 GHz, where mu was still falling, and covered only the differential
       mode.
     - minor
     - The testbench measures a four-port from 0.1 to 100 GHz and forms both mode two-ports. Above its last
       gain the two-port is passive and mu falls towards 1 from above, so the least value always lies at the
       top of the sweep. It is accepted there only when the two-port is passive over the top decade.
     - ``stability_codes`` and ``stability_common_mode`` (codes 0, 8 and 15)

Fourth review
-------------

These cases were run against the model once it was built, on the extracted cores.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The model's chain IIP3 at typical is -11.75 dBm, and a two-tone transient of the chain gives -17.1 dBm.
       The mixer holds the gap: its third-order coefficients come from dc runs, which miss the quad's
       incomplete switching and the charge on its nodes at 2.4 GHz. A model figure 5.4 dB high could pass a
       chain whose transistors miss -20 dBm.
     - serious
     - The model takes the mixer's intercept at the tank from a two-tone transient of the mixer alone, since a
       staircase at its gates with the LO running still read 6 to 13 dB high (the tails' products at twice the
       RF reach no dc run). The model bench runs the chain's two-tone transient as well, and a row holds the two
       within 1.5 dB.
     - ``model_iip3_error`` and ``iip3_two_tone`` (``model`` at the three corners), ``iip3`` and
       ``iip3_top_code`` (``model``)
   * - 22
     - The chain's double-sideband noise estimate froze the quad by setting the LO sources' dc level, which
       never reaches the AC-coupled switch gates, so all eight phases ran at the crossing and the estimate read
       0.38 dB low at typical.
     - minor
     - A current between the switch gates freezes each phase, scaled from the LO swing at the gates.
     - ``chain_dsb_noise_figure`` (``chain_noise``), the model's noise figure (``model``)

Power-down review
-----------------

These cases were worked by hand through the plan for a power-down pin, a low-gain mode and the drawing of the
remaining cells, against the circuits as built, before the power-down was drawn into the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A low-gain mode that shunts the tank lowers the gain but not the input pair's swing, which the input
       network's Q sets. At -10 dBm each input device would need 1.19 mA peak on 0.65 mA of bias, so the pair
       limits near -15 dBm and the mode's IIP3 cascades to only -9 to -8 dBm. A step ahead of the pair puts a
       series switch in the 50 ohm source, and 5 ohms costs about 0.4 dB of noise figure against a margin of
       0.54 dB.
     - serious
     - The low-gain mode is deferred until a design keeps the high-gain noise figure. Nothing is built.
     - none, not built
   * - 24
     - With vn forced to vss in power-down, the start-up pull-ups see 1.98 V of Vsg and run 0.5 to 0.7 uA into
       the kick pull at fast, 85 C, half the off-current budget.
     - serious
     - A pfet in series at the top of the pull-up chain (``xmsu_enable``), on in receive and off in power-down.
     - ``off_current`` (``power_down``, every corner)
   * - 25
     - Pulling only the mixer's ``ibias`` leaves ``gate_bias`` (4.6 pF) to discharge through its diode-connected
       replica, a decay as 1/t. The supply then reads 1.2 uA at 5 us and 0.6 uA at 10 us, and the off current
       never settles in a short run.
     - serious
     - ``gate_bias`` is pulled to vss and ``lo_bias`` to vdd in ``mixer_bias``, and no bias node floats in
       power-down. The off current is read from the power-down operating point and a 30 ns window with the LO
       and tone running and without them.
     - ``off_current`` (``power_down``)
   * - 26
     - A start-up-from-enable testbench with the LO running over 1 to 3 us costs 5 to 15 CPU minutes a sample,
       so ten samples and a fault rerun at every corner would take 100 to 300 CPU minutes.
     - serious
     - The wake-up runs with the LO off at a coarse step, and the LO runs only in a 30 ns window. Faults are
       aimed at short rows.
     - ``startup_enable`` rows (``startup``, ten samples at ss_cold), the CPU time that ``.ci/run`` prints
   * - 27
     - A switch between the two halves of a low-gain tank shunt hangs its off capacitance (about 36 fF) behind
       210 ohms, about 18 kohm of loss across each tank side in high gain (-0.3 dB of gain, +0.06 dB of noise
       figure).
     - serious
     - Moot while the low-gain mode is deferred. A later shunt puts its switches at the tank nodes.
     - none, not built
   * - 28
     - In power-down a trim unit whose bit is 1 gets its gate only through its nfet pass gate, so the gate sits
       near vdd - Vtn and the unit conducts.
     - minor
     - Each bit's first gate is a NAND with ``en``, so every bit reads 0 in power-down and the pull-ups hold the
       unit gates at vdd. Subthreshold current of the pass gate lifts an ungated unit's gate towards vdd, so at
       the operating point the fault is hidden (0.24 against 0.20 uA at ff_hot, code 8) and it shows only after
       entry, as tens of nA.
     - ``trim_off_output`` (``trim_mirror_off``, code 15, 0.4 to 0.5 us after entry) with the planted fault
       ``trim_bits_ungated``
   * - 29
     - A top cell that drops every routing estimate also drops those of the nets that leave it for the spirals
       and pads (about 20 fF a 100 um, 5% of the tank, 0.4 to 0.5 dB at 2.40 GHz).
     - minor
     - The nets that leave the macro keep their estimates outside the top cell.
     - none yet, the top cell is not drawn (``signoff/pending``)
   * - 30
     - An IF buffer drain switch sized for its drop alone (40/0.15 um) lets 1.2 uA a side from the followers
       into the 10 kohm IF loads at fast, 85 C, 1.98 V, because the followers' gates sit at vdd on the mixer's
       idle loads.
     - serious
     - Each drain switch is a 40/0.35 um pfet, sized for its leakage first and then widened for the supply term:
       at L = 0.35 um no width from 10 to 40 um leaks what the off current shows, and 40 um against 10 um took
       back 0.015 dB of the supply term that the switch's drop cost (design notes, IF buffer drain switch).
     - ``off_current`` (``power_down``, ff_hot)
   * - 32
     - With ``lo_bias`` pulled to vss and the LO running at 1.98 V, each switch gate swings about 0 +- 0.28 V
       while the idle mixer outputs sit at vdd, so every switch sees about 2.26 V from drain to gate for as long
       as the part is off.
     - serious
     - ``lo_bias`` is pulled to vdd in power-down, and the switch replica's leg is opened by an nfet in series
       with its tail resistor, which also saves its current.
     - ``off_stress`` (``power_down``, every corner, LO running)

Quadrature LO path review
-------------------------

The plan's section on a quadrature LO path (a second mixer and IF buffer on the same tank, an LO in quadrature at
four pins, one shared mixer bias, smaller follower sinks) was read against the specification and the as-built
circuits, with its budgets worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - An image rejection computed from the gain ratio g and phase error e uses e only through cos e. With the Q
       LO pins or the Q IF pins swapped, g stays near 1 and the phase difference is still 90 degrees in size,
       so it reads about 50 dB while the receiver keeps the image and rejects the wanted channel.
     - serious
     - Image rejection is \|Z(+10 MHz)\| over \|Z(-10 MHz)\| of Z = I + jQ, with the Q LO 90 degrees behind I and
       the wanted tone below the LO, so a swapped sideband reads negative.
     - ``image_rejection`` (``chain``, three corners) with the planted fault ``q_lo_swapped``;
       ``image_rejection_mismatch`` (``trim``, 8 samples); ``tests/test_quadrature.py`` (a Q path inverted
       must read negative)
   * - 33
     - A 0.1 dB I/Q gain target is 1.7 sigma of the pair's mismatch (0.67% for the mixer loads' res_high_po), so
       about one sample in eleven misses it, while the image rejection still holds near 40 dB at three sigma.
     - minor
     - The row is image rejection of at least 35 dB; the gain ratio and phase error are printed beside it.
     - ``image_rejection_mismatch`` (``trim``, 8 samples, with ``gain_ratio_db`` and ``phase_error_deg``
       printed)
   * - 34
     - Production reads only the I output, so a part with a dead Q half (g = 0.5, image rejection 9.5 dB) or a
       dead Q mixer trims cleanly and ships.
     - minor
     - The production step reads the Q amplitude too and refuses a part whose Q over I lies more than 0.2 dB
       from 1.
     - ``tests/test_trim.py`` with the cases ``refused_q`` (dead Q half, dead Q mixer, Q reading missing) and
       ``balanced_q`` in ``tests/cases/trim_readings.json``; the ``trim`` testbench passes both readings
   * - 35
     - The locked start-up and saturation row covers every mixer device, but the sense devices copied only the
       first mixer's nets, so the Q mixer's devices, with their own mismatch draws, were never checked at slow,
       -40 C, 1.62 V.
     - minor
     - Sense devices for the Q mixer's transconductors and quad in the saturation and start-up testbenches.
     - ``saturation`` (locked, ``startup``), ``saturation_codes_slow_cold``, ``saturation_codes_fast_hot``,
       ``saturation_fast_hot`` and ``startup_enable_saturation`` (``benches/sense_devices.inc``)
   * - 36
     - With 60 uA sinks the 10 kohm load's current, which follows vdd one for one, is 60% of each follower's,
       so the follower's gain change from 1.62 to 1.98 V doubles and the supply term grows from 0.31 to about
       0.36 dB; and the Q path adds about 13% to every chain transient.
     - minor
     - Sinks of 80 uA (4.75 mW at typical); image rejection and the Q gain taken from the chain and trim
       testbenches' existing transients; the CPU budget is closed in the model and run-time work that
       follows.
     - ``supply_term`` (``trim``, on ``signoff/pending``); the CPU time that ``.ci/run`` prints

Leaf cells review
-----------------

The plan for drawing the reference, the mixer bias, the IF buffer and the mode control as leaf cells was worked
through by hand against the kit's resistor model, Magic's extraction and the chain's run time.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Each res_high_po instance carries its own head resistance in the kit's model, and netgen merges series
       pieces by length alone, so a long resistor split into equal pieces passes LVS and simulates high: xr as
       2 x 11.5 um drops every reference output by 5.6%, and xlevel_sink as 2 x 18.5 um raises the
       transconductor current by 2.5%.
     - serious
     - xr and xrcas are chains of 4 and 7 units of 1.41 x 4.85 um in the schematic and the layout alike, which
       holds their ratio at 1.75 with the heads included. xlevel_sink and xlevel_tail are drawn whole and
       straight, and no resistor is bent.
     - ``supply_change`` (``signoff/reference.toml``) and ``replica_current`` (``signoff/mixer_bias.toml``),
       extracted; every chain row on the seven extracted cells; the design notes give the reference's
       currents before and after
   * - 38
     - Magic extracts one device a finger, so the IF buffer as first planned (eight-finger followers and drain
       switches) and the mixer bias grow the chain by about 100 devices and each chain transient by some 27%.
     - serious
     - The followers and the drain switches take two wide fingers each. One chain transient is timed at tt
       before and after the drawing, and the growth is booked against the CI hold.
     - the design notes (chain transient at tt with three and with seven cells extracted); the CPU minutes that
       ``.ci/run`` prints
   * - 39
     - Both IF buffers' diodes sit on the reference's one 20 uA line, so each takes 10 uA, and seven units a
       side would give 70 uA, not 80.
     - minor
     - Eight sink units a side, seventeen units in one row with the diode at its centre.
     - ``sink_current`` (``signoff/if_buffer.toml``); ``power`` and ``supply_term`` (``trim``)
   * - 40
     - Two planned rows could not fail: the IF buffer's two halves extract alike, so their difference reads
       0.000 dB, and the mode control's edge takes a few ns against a 5 us wake-up.
     - minor
     - The IF buffer's rows are the follower's gain change from 1.62 to 1.98 V and each sink's current and
       margin at 1.62 V; the mode control's row is its supply current with enable low. Each row was run once
       on a wrong copy of its cell and failed (design notes).
     - ``supply_gain``, ``sink_current``, ``sink_headroom`` (``signoff/if_buffer.toml``); ``off_current``
       (``signoff/mode_control.toml``)
