Design notes
============

Each entry is a design failure met while building the chain, with its cause and the fix. Every figure names
the testbench and corner that gave it and says whether it comes from the schematic or the extracted cells.
``lna_core``, ``mixer_core`` and ``trim_mirror`` were drawn first, and the reference, the mixer bias, the IF buffer
and the mode control later, so "extracted cores" in an earlier entry means the first three. Entries are kept in
the order they were met, so an early figure describes the circuit of its time.

Deviations from the block table
-------------------------------

``lna_core`` has a ``cascode`` port after ``bias``. The fixed part of the trim current enters at the cascode
gate line, and a res_high_po in ``lna`` drops it to the input gate line (``bias``), so the parent needs both
nets. The ``vdd`` port is kept for the block table, although nothing inside the cell uses it. It is drawn as a
labelled piece of metal1 so that LVS finds the port.

``trim_mirror`` has two outputs, ``ifixed`` (the 19 fixed units) and ``iswitched`` (the code units), in place of
``iout``, and ``lna`` takes them as ``cascode_bias`` and ``gate_bias`` in place of ``ibias``. Only the fixed
part passes through the level shift, so the shift does not move with code.

``mixer_core`` holds the transconductor pair and the switching quad only. Its current sinks are res_high_po
resistors in ``mixer``, so the ``bias`` port that the first cut had is gone.

The reference's ``ib_mixer`` output sinks 20 uA from the mixer's pfet mirror through a cascoded nfet, where it
used to source 20 uA into an nfet diode of the mixer.

LNA
---

Noise figure of 5.5 dB with L = 0.25 input devices
   Matched to 50 ohms, the L = 0.25 devices showed a channel noise factor near 1.9 in ``.noise``, against 1.2 at
   L = 0.15. The input devices are L = 0.15, and the match is left slightly capacitive (about 55 - j17 ohms at
   2.44 GHz), which brings the noise figure from 5.5 to 4.6 dB at the cost of some S11 margin.

Re(Zin) held near 35 ohms with Ls = 3.5 nH
   With the 200 fF pad ahead of the DC block and Lg under 3 nH, the gate branch has to present about 60 ohms,
   which needs gm near 13 mS at Ls = 3.5 nH. Ls is 4.7 nH, with Cex re-sized to 0.50 pF.

Tank MIM at 60% of the tank capacitance
   A 15 nH tank at 2.41 GHz needs 291 fF, and the load, wiring and cascode give about 115 fF. MOS capacitors in
   ``lna_core`` carry the rest, so the MIM share stays under 40%.

Tank centred at 2.27 GHz in the chain
   The tank was first centred with a 60 fF stand-in for the mixer. The real mixer input (about 76 fF a side
   through Cc) and the routing loads put the gain peak at 2.27 GHz at tt, 2.21 GHz at ss_cold and 2.32 GHz at
   ff_hot (``lna_gain``). The tank was re-centred on the real load, with Ld of 10 nH and its shunt res_high_po of
   1.7 kohm (Rp about 630 ohms, loaded Q about 4). The MIM tank capacitor moved the peak 2.5% over the cap
   corners and was replaced with a MOS capacitor in inversion, which moves under 0.5%. The peak now sits at
   2.395 GHz at tt, 2.37 GHz at ss_cold and 2.415 GHz at ff_hot.

LNA current followed vdd instead of the trim current
   The bias diode sat at Vds = Vgs while each input device's drain sat at vdd minus the cascode's Vgs, so DIBL of
   the L = 0.15 devices scaled the mirror ratio with the supply. The LNA current over the trim current was 16.4
   at ss_cold and 23.2 at ff_hot against 18 designed, which made the pin-to-tank gain 18.7 dB at ss_cold against
   20.6 dB at tt. A stacked replica of input and cascode needs 1.7 V at ss_cold and does not fit at 1.62 V. The
   trim current now enters the cascode gate line and drops across a res_high_po to the input gate line, and a
   replica of one twelfth of a half (input device under cascode) sits between them, so the input devices' Vds
   equals the replica's (about 0.4 V) whatever the supply. The ratio is 23.2 to 24.0 at every corner (24
   designed), and the pin-to-tank gain at code 8 stays within 0.48 dB over the three corners at 1.62 and 1.98 V.

Noise figure rose to 5.3 dB after the bias change
   The input devices' Vds fell from 0.9 to 0.32 V, and the current fell 10%, partly because the spiral model's
   loss resistor also drops DC. The replica ratio is 1:12 with Vds near 0.4 V, and Ls is back at 3.5 nH, which
   gave 5.11 dB at tt in the whole sign-off run of that circuit (``noise``, schematic), against a 4.5 dB target.

Noise figure of 6.9 dB at slow process and 85 C
   Constant-gm bias holds gm over temperature, so F - 1 of the LNA grows with absolute temperature, and at
   slow process the resistor and capacitor corners lower Re(Zin) as well. At ss_cold with 85 C, 1.62 V and code 8
   the figure was 6.94 dB (``noise``, schematic). A per-device ``.noise`` breakdown there gave the input pair 45%
   of the output noise, the cascodes 20%, the mixer's transconductors and current sinks 11% (through Cc and
   their gate-source capacitance), the tank spirals 10% and the tank resistors 7%. Four attempts were made at
   that point, on the schematic:

   1. Resistor sinks in the mixer, each a fifteenth of the replica's level resistor, inject about a quarter of a
      MOS sink's noise: 6.96 to 6.77 dB.
   2. 25% more LNA current and Ls of 3.0 nH: 5.98 dB at 4.59 mW. A sweep of the source impedance at the pins
      put the least noise figure of that circuit at 5.6 dB near 55 ohms differential, so no re-match could
      reach 5.5 dB. 2.1 mA in the LNA reached 5.5 dB at 5.46 mW.
   3. Cascode widths of 24 and 96 um and input widths of 144 to 384 um at the same current moved the figure
      by less than 0.1 dB, or made it worse.
   4. The bond wire alone left the input loop resonating on Ct of about 0.66 pF, so the input ran at an
      effective fT (gm over Ct) near 3 GHz. A 5 nH gate spiral (Q of 8) in series with the bond wire lets Ct
      fall to about 0.4 pF, with Cex of 0.2 pF and Ls of 2.7 nH, at the first current. Its loss costs about 0.15
      in F - 1, and the smaller Ct saves about 1.2. This gave 5.08 dB at 1.62 V and 5.00 dB at 1.98 V, 3.78 dB at
      tt, and 3.94 mW (``noise`` and ``power``, schematic), and S11 of -14.8 dB or better at every code and
      corner. The fourth attempt is the design.

Bias replica's cascode out of saturation at high codes
   The whole trim current dropped across the level-shift resistor, so the shift grew 26% from code 8 to code 15
   while the cascode's Vgs grew a few percent. At ff_hot the replica cascode kept -21 mV at code 15 and 1.98 V.
   A diode-connected LVT device as the shift tracks Vgs, but it needs 0.75 V at ss_cold and would leave the
   trim units 0.12 V. Only the 19 fixed units now pass through the shift (11.6 kohm), and the switched units
   join the gate line below it, so the shift holds over code. The least replica cascode margin is 117 mV over
   ten samples at ff_hot, code 0, 1.98 V (``saturation``, schematic).

Replica ratio 12.4 to 13.6 against 12
   The main cascodes sit at about 1.4 V of Vds and the replica cascode at about 0.25 V, so DIBL of the L = 0.15
   cascode put mid_p 29 to 64 mV above replica_mid, and the input pair drew 12.4 to 13.6 times the replica's
   current (``lna_core``, extracted). Cascodes of L = 0.25 met the 3% row but cost 0.47 dB of noise figure at
   slow and 85 C. The replica cascode is now three of the main cascode's fingers at a third of its current
   density, and its lower Vgs offsets the DIBL: 0.3 to 2.0% over the three corners at codes 0 and 15
   (``lna_core``, schematic).

Tank capacitor series resistance
   The kit's model carries no gate resistance (rgatemod = 0) and no channel resistance, so no simulation shows
   the tank capacitor's loss. By hand, the first drawing (L = 1, four 7.25 um fingers) had about 13 ohms of poly
   and 8 ohms of channel in series with 240 fF, a Q near 13, which would cost about 1.4 dB on a 630 ohm tank.
   The capacitor is now 24 fingers of 2.4 um at L = 0.5, contacted at both ends.

Tank moved with the bottom plates and the extracted load
   The MIM bottom plates (estimated from the kit's metal3-to-substrate extraction rules, 12.37 aF/um2 and
   40.99 aF/um) would have put 55 fF on each gate through the 7 pF DC block, 14% of Ct, and 16 fF on each mixer
   gate through Cc. Each large MIM's metal3 plate now faces the node that can bear it (the pad side of Cdc, the
   tank side of Cc, the pin side of the LO capacitors, vdd for the mixer's load bypass), and the tank and the
   input were re-centred with those loads in place.

Mixer and IF buffer
-------------------

Conversion gain 2 dB short in the first cut
   A 200 fF coupling capacitor lost 1.7 dB against the transconductor gate, and commutation with body effect
   cost 1.5 dB beyond (2/pi) Gm RL. Cc is 650 fF and RL 1.12 kohm.

Mixer gain fell 1.2 dB at ff_hot with L = 0.15 transconductors
   At that length gm did not follow the constant-gm reference, because output conductance and gm/Id collapse.
   The transconductors are W = 64, L = 0.25, and the switches are LVT.

PMOS feeding the LO replica had 30 to 56 mV of margin at ff_hot, 1.62 V
   With regular-threshold switches the LO bias reached 1.44 V. LVT switches and replica lower it by 0.12 V,
   and the PMOS at L = 1 keeps 174 mV.

Replica stack current moved 15% over mismatch samples
   A half-unit pull device and short PMOS moved the sink and tail levels by 50 mV. A full-unit pull device and
   L = 1 PMOS bring it to about 8%.

IF buffer drew 0.51 mA
   The 10 kohm loads to ground take 80 uA a side on top of the sinks. The sinks were cut from 160 to 140 uA.

Mixer and buffer gain moved 1 dB over corners and supply
   Once the LNA held its gain, the mixer-plus-buffer part of the chain ran from -3.34 dB (ss, 1.98 V) to
   -4.32 dB (ff, 1.62 V). Three causes were found. The 650 fF Cc lost 1 dB against the MOS gate and followed the
   MIM corner, the transconductors' source junctions (about 35 fF) bypassed the degeneration at 2.4 GHz by 3 to
   8% depending on process, and the follower lost gain to body effect. Cc is 1.8 pF, a 48 fF MIM from each gate
   to its source cancels the junction bypass (its value is gm Rdeg/2 times the source-node capacitance), the
   transconductor is scaled to 150 uA so that the mixer input stays near 75 fF, and the LVT followers have their
   body tied to the source. The part now moves 0.40 dB over 13 corner, supply and temperature points, and the
   chain's untrimmed range at mid code is 16.79 to 17.62 dB (``chain``).

Splitting the degeneration resistor cost 0.6 dB
   Two halves with a grounded centre tap each carry their own contact-head resistance, so together they are
   more than one resistor. A single resistor is kept.

More degeneration did not reduce the supply term
   Raising gm Rdeg/2 to about 2.9 lost 0.8 dB and left the supply term at 0.17 dB, because it comes from the
   reference's mixer current, which rises 4.5% from 1.62 to 1.98 V. With an ideal bias current the core's own
   supply term is 0.05 dB. gm Rdeg/2 stays near 1.9.

Notes for the layout
   The LVT followers of ``if_buffer`` have their body tied to the source, so they must sit in an isolated
   p-well (deep n-well). The kit's MIM model has no bottom-plate capacitance, and each large MIM (Cdc about 7 pF,
   Cc about 1.8 pF) carries an estimated 12 to 50 fF from its bottom plate to substrate that no run includes yet.
   Each MIM's metal3 plate should face the node that can least afford the load (the tank side for Cc).

Noise from the mixer's current sinks
   The MOS current sinks' noise reached the LNA tank through the transconductors' gate-source capacitance and
   Cc, 5% of the LNA's output noise at slow and 85 C. The sinks are res_high_po resistors, each a fifteenth of
   the replica's level resistor, so the transconductor carries fifteen times the replica's current and the
   sinks inject 0.8%. The degeneration is 2.55 kohm, about 840 ohms a side with the sinks, which brings the
   chain back near 19.5 dB, and the gate-source MIM that cancels the source junctions is 54 fF.

Mixer current rose 5% from 1.62 to 1.98 V
   The mixer's bias entered through an nfet diode and an L = 0.5 copy, whose drain followed vdd. Even at L = 2
   that copy rose 3%. The reference now sinks the 20 uA straight from the mixer's pfet mirror through a
   cascoded nfet, and the pfet mirror is L = 3. The transconductor current rises 1.4% from 1.62 to 1.98 V (a scratch
   operating-point deck of the frontend, tt, schematic).

Reference and trim mirror
-------------------------

Start-up pull-up in a model bin with negative Pclm
   A pfet of W = 0.42, L = 20 falls in a bin whose Pclm is negative, which ngspice's model check would refuse.
   The pull-up is three L = 6 devices in series, which also brings its current at ff_hot, 1.98 V from 0.64 to
   0.23 uA.

Trim output sigma of 5.8%
   The first sizing (nfet L = 1, pfet L = 2) was too small for matching. The core is nfet W = 20, L = 2 with pfet
   W = 32, L = 4. The output sigma was 3.0% before the cascodes and is 2.5% with them (``reference_dc``, 10
   samples at tt, schematic).

Reference outputs rose 4.5 to 11% with the supply
   The drains of xm2 and of the trim output followed vdd, and channel-length modulation of the L = 2 nfets raised
   the outputs from 1.62 to 1.98 V by 4.5% (mixer and buffer) and 8.1% (trim) at tt, and by 5.9% and 10.8% at
   ss_cold (``reference_dc``, schematic). A pfet cascode does not fit at 1.62 V, because xm4 alone takes 1.3 V at
   ss_cold. LVT nfet cascodes now hold the drains of xm1, xm2 and the nfet outputs at 0.16 to 0.23 V. Their gate
   line sits 75 to 115 mV above vn on a res_high_po of 1.75 R in the xm3 branch, so no bias branch is added and
   the lift is largest where Vdsat is (fast, hot). The outputs rise 0.6 to 0.8% (table below).

Trim ratio 1.5% off at ss_cold
   The input diode sits at its Vsg, about 1.2 V at ss_cold, while the fixed units sit at 0.4 to 0.55 V of Vsd on
   the cascode line, and channel-length modulation of the L = 2 units made the output over the input 1.52% low
   at ss_cold, code 0 (``trim_mirror``, extracted). Folding each unit into two 4 um fingers made it 1.84%. The
   units are single 8 um fingers at L = 4, which gives 0.89% (``trim_mirror``, extracted) and halves the trim
   mirror's share of the supply term.

Supply term of 0.3 dB after the reference was mended
   With ideal bias currents in place of the reference, the chain still rose 0.40 dB from 1.62 to 1.98 V (tt,
   code 8, schematic). Holding one block's supply at 1.8 V in turn put about 0.21 dB in the mixer and 0.15 dB in
   the LNA. The mixer's bias path was mended (above), and the IF buffer's sinks are L = 2. The LNA's own part
   comes from the main cascodes' drains at vdd, whose DIBL moves the input devices' Vds, and its current still
   rises 2.4% over the supply range. In the whole sign-off run on the extracted cores the term is 0.310 dB
   against the 0.3 dB goal (``trim``, tt), so the row stays open with four attempts recorded:

   1. LVT cascodes in the reference: 0.76 to 0.44 dB (``chain``, tt, 27 C, schematic).
   2. The reference sinks the mixer's bias straight from an L = 3 pfet mirror: 0.29 dB (same run).
   3. IF buffer sinks at L = 2 and trim units at L = 4: 0.278 dB at -40 C (schematic), 0.310 dB extracted.
   4. Main and replica cascodes at L = 0.18 brought the LNA's part from 0.16 to 0.10 dB (``lna_gain``,
      schematic), but cost 0.12 dB of noise figure at slow and 85 C, and no replica width then held the
      replica ratio within 3% at both ss_cold and ff_hot (3.9% at ff_hot, code 15). It was not taken.

   With the power-down devices in and the chain transients at 10 ps the term is 0.312 dB (``trim``, tt, whole
   ``signoff run`` of commit 0ac7866), 0.002 dB of it from the IF buffer's drain switches.

Resistors split into units
   Each res_high_po instance carries its own head resistance, and netgen merges series pieces by their length
   alone, so xr and xrcas could not be drawn as pieces of the whole 23 and 40 um resistors (design review,
   finding 37). They are chains of 4 and 7 units of 1.41 x 4.85 um, which holds xrcas over xr at 1.75 with the
   heads included, where the whole resistors gave 1.70. A unit of 4.95 um ran the outputs 2% low (9.81 uA at
   tt, ``reference``, schematic). The cascode line moved from 76 to 115 mV above vn to 78 to 118 mV
   (``reference``, extracted), and the rise of every output from 1.62 to 1.98 V did not change. Outputs at each
   corner's own supply, ib_trim / ib_mixer / ib_buffer in uA (``reference``, with the real loads):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Whole resistors, schematic
        - Unit chains, schematic
        - Unit chains, extracted
      * - tt, 1.8 V
        - 10.009 / 20.024 / 20.026
        - 9.999 / 20.004 / 20.007
        - 9.998 / 20.002 / 20.005
      * - ss_cold, 1.62 V
        - 7.239 / 14.484 / 14.502
        - 7.215 / 14.435 / 14.452
        - 7.214 / 14.432 / 14.451
      * - ff_hot, 1.98 V
        - 13.663 / 27.335 / 27.318
        - 13.663 / 27.333 / 27.318
        - 13.663 / 27.333 / 27.317

Reference row against a reference without cascodes
   The reference's own row takes the largest change of its three outputs from 1.62 to 1.98 V, each into its
   real load, and reads 0.70, 0.78 and 0.69% at tt, ss_cold and ff_hot (``reference``, extracted). With the four
   cascodes shorted in a scratch copy of the schematic it read 8.2, 11.0 and 6.7%, so the 1.5% limit fails a
   reference that has lost its cascodes at every corner.

Trim procedure
--------------

Code 0 picked for a typical part
   The production reading is taken against a fixed -40 dBm source, so it implies a gain that is off the
   pin-referred gain by 20 log|1 + S11|. At typical the pins sit 0.74 dB above a matched pin's voltage (chain,
   tt), and the first procedure read that as 0.74 dB of excess gain. The table now carries the typical pin error,
   and the procedure takes it out before comparing with the target.

Trimmed spread wider than the untrimmed spread
   With the typical pin error taken out, the whole sign-off run still gave a trimmed spread 0.21 dB wider than
   the untrimmed one. The pin error itself follows gm (Re(Zin) moves with the LNA current), so a source-referred
   reading moves about twice as fast as the pin-referred gain, and the procedure over-corrected. The table now
   holds the typical pin error at every code, and the procedure picks the code that brings the reading back to
   the typical part's, which restores the typical gm. The trimmed spread is then 1.19 dB against 1.31 dB
   untrimmed (whole ``signoff run``). At ss_cold and ff_hot the code still moves the wrong way (codes 12 and 5),
   because there the pin error does not come from gm alone.

Process corners trimmed the right way after the input change
   With the gate spiral the pin error moves less over the corners and the pin-referred gain follows gm more,
   so the same procedure now moves ss_cold to code 13 and ff_hot to code 4. The corners' trimmed gain spans
   19.35 to 20.07 dB against 18.81 to 20.42 dB untrimmed over the four supply and temperature points (``trim``,
   schematic, before the layout). On the extracted cores ss_cold goes to code 11 and ff_hot to code 5, and the
   trimmed spread over corners and samples is 0.74 dB against 1.77 dB untrimmed (whole ``signoff run``). The
   map from the model's corners and samples is still to replace the table.

A typical table cannot tell a process corner from a mismatch sample
   The table of typical gain and pin error against code assumed that every part's reading moves with gm the
   way a typical part's does when its code changes. A process corner also moves the pin error and the tank,
   so the reading error and the gain error differ in ratio from part to part. The map now comes from the
   model (``make trim-table``): model bench runs of the three process corners and 12 mismatch samples at the
   reading's 27 C and 1.8 V give each part's reading and its gain at mid code, a least-squares fit through
   zero gives 0.717 dB of gain correction per dB of reading error, and the typical part's model gain against
   code turns that correction into a code. On the extracted cores the trim bench then moves ss_cold to code
   12 and ff_hot to code 5, and the corners' trimmed gain spans 19.71 to 20.34 dB against 19.23 to 20.60 dB
   untrimmed over the four supply and temperature points (``trim``, whole ``signoff run`` of commit 3e6ed14).

Trim map moved with the power-down devices
   The devices added for power-down take their own mismatch draws, so every fixed-seed sample is a different
   part after the change, while the process corners moved by under 0.003 dB. ``make trim-table`` on the new
   circuits gives 0.789 dB of gain correction per dB of reading error over the new 12 samples, against 0.717
   before, with the typical reading at 19.157 dB against 19.158 dB.

Power-down
----------

Trim fault hidden at the operating point
   With each bit's NAND tied as a plain inverter, so that a unit whose bit is 1 keeps its nfet pass gate on in
   power-down, the supply current at the power-down operating point rose only from 0.20 to 0.24 uA (``power_down``,
   ff_hot, code 8, schematic). The pass gate lifts the unit gate past vdd - Vtn by subthreshold current, and a
   dc solution lets that run until the gate sits near vdd. The unit conducts only in the microseconds after
   entry, as tens of nA that decay as 1/t, so no row at the 1 uA off-current limit can see it. The row
   ``trim_off_output`` reads the trim mirror's outputs 0.4 to 0.5 us after ``en`` falls at code 15: 0.03 to
   0.12 nA as drawn, and 8.1 to 30.1 nA with the fault (``trim_mirror_off``, three corners, extracted), against
   1 nA.

IF buffer drain switch cost 0.017 dB of supply term
   A 10/0.35 um pfet in each follower's drain took about 0.1 V at 230 uA and lowered the gain by 0.036 dB at
   1.62 V against 0.02 dB at 1.98 V, so the supply term rose from 0.310 to 0.327 dB (``chain``, tt, 1.62 and
   1.98 V by -40 and 85 C, extracted cores). At L = 0.35 the switch leaks nothing that the off current shows:
   10, 20 and 40 um gave 0.2039 uA at ff_hot, while 40/0.15 um gave 2.67 uA (``power_down``). The switches are
   40/0.35 um, which leaves the term at 0.312 dB.

LO window after the wake-up began inside a long step
   The start-up testbench runs the wake-up from enable at ngspice's own step and starts the LO with a sine's
   delay for the last 30 ns. ngspice sets no breakpoint at that delay, so the LO began inside a 0.85 ns step,
   and the switch gates kept an offset that moved their margins by up to 100 mV against a window started from
   the operating point. The enable source carries one more point at the LO's start, which forces a breakpoint
   there. The margins then agree within 2.5 mV device by device with the 4 ps window from the operating point
   (``startup``, ss_cold, schematic).

Off current read on the enable edge
   The ramp testbench first took the largest supply current up to the enable edge's 50% point, and read 1.80 uA
   at tt, which was the charge drawn by the rising edge itself. The window now ends where enable passes 5% of
   vdd (0.0098 uA at tt).

Switch stress judged at the wrong corner
   The row ``off_stress`` was first judged at ff_hot alone, on the reasoning that the highest supply gives the
   largest voltage across a switch of the quad in power-down. The sign-off run of commit 9d9db64 printed 0.318 V
   at ff_hot, 0.448 V at tt and 0.656 V at ss_cold (``power_down``, both quads, extracted cores): the slow, cold
   corner is the worst. The row now judges every corner against vdd; it holds with about 1 V to spare at 1.62 V.


Quadrature LO path
------------------

Tank centred at 2.23 GHz with the second mixer
   With the Q mixer and buffer added on the same tank and the tank left as it was, the LNA's gain peaked at
   2.23 GHz and read 21.16 dB at 2.40 GHz, against 23.72 dB before (``lna_gain``, tt, extracted), and the chain
   gave 17.29 dB on both paths against 20.00 dB (``chain``, tt, extracted, on commit e66ca78). By the plan's
   estimate, not measured here, the second mixer's coupling capacitor and transconductor gate load each tank
   side with about 96 fF and 109 uS at 2.44 GHz. As the plan has it, the MOS tank capacitor went from 22 fingers
   (about 220 fF) to 11 (about 110 fF), and each shunt resistor from l = 5.5 to 7.1 um (1.9 kohm at dc) to give
   back the conductance. A first try at 13 fingers put the peak at 2.40 GHz. With 11 fingers the peak was at
   2.445 GHz and the gain 23.76, 23.88 and 23.82 dB at 2.40, 2.44 and 2.48 GHz, and the chain gave 19.89 dB on
   each path with 86.5 dB of image rejection (``lna_gain`` and ``chain``, tt, extracted), but see the next note.

Tank peak at 2.485 GHz at ff_hot with 10 nH and both mixers
   The whole sign-off run of commit 84f1216 put the tank's peak at 2.405, 2.445 and 2.485 GHz at ss_cold, tt and
   ff_hot (``tank_centre``, ``lna_gain``, extracted), 80 MHz apart against 55 MHz with one mixer, so ff_hot
   missed the band. Holding the MIM capacitance at its typical value alone brought both corners to within 7 MHz
   of typical (1 MHz steps on copies of the run's decks): the MIM corners, not the transistors, set the spread.
   Of the 34 MHz at ff_hot, Cex in the input match gave 14 MHz and the mixers' MIM capacitors 11 MHz. The second
   mixer had taken the place of half the MOS tank capacitor, whose inversion capacitance moves little over the
   corners and against the MIM. The spiral went from 10 to 8 nH, so that the tank needs about 530 fF, and the MOS
   capacitor back to 22 fingers (2.25 um each, about 215 fF); each shunt resistor went to l = 12 um (3.2 kohm at
   dc) to hold Rp, and the loaded Q rose from about 4 to 5. A 9 nH try spread 72 MHz (2.405 to 2.477 GHz). With
   8 nH the peak is at 2.410, 2.443 and 2.472 GHz (1 MHz steps), and the gain 23.72, 23.87 and 23.76 dB at 2.40,
   2.44 and 2.48 GHz at tt (``lna_gain``, extracted). The chain gives 19.86 dB with 86.5 dB of image rejection
   (``chain``, tt). The LNA noise figure at slow, 85 C, 1.62 V, code 8 is 5.27 dB against 5.04 dB with one mixer
   and 10 nH, and the least stability mu 1.0061 against 1.0091 (``noise``, ``stability``, extracted).
   ``signoff run signoff/lna_core.toml`` passes on the redrawn cell. ``make trim-table`` on these circuits gives
   0.793 dB of gain correction per dB of reading error, with the typical reading at 19.057 dB, against 0.789 dB
   and 19.157 dB before the Q path; the Q path's devices take their own mismatch draws, so the fixed-seed
   samples are other parts than before. The whole sign-off run of commit 684c95d then gave an untrimmed gain
   spread of 1.96 dB over the corners and samples (18.81 to 20.78 dB) and a trimmed one of 0.82 dB (19.59 to
   20.41 dB); ss_cold now trims to code 15, the top of the range, and the supply term reads 0.3454 dB at tt
   (``trim``, extracted).


Model
-----

Model IIP3 above the two-tone transient
   The model first took the mixer's third-order coefficient from its transfer with the quad held at one lo
   phase, and put the chain at -11.6 dBm at typical. A two-tone transient of the chain gives -17.1 dBm at
   -40 dBm a tone and -16.8 dBm at -35 dBm, with products rising 2.84 dB a dB (``two_tone``, tt, extracted).
   Read stage by stage in the same transient, the tank's products put the LNA at -7.1 dBm and the mixer
   output's put the chain at -17.1 dBm, so the gap lies in the mixer. Two changes to the model did not close
   it. Referring both transconductors to their gate-source voltage, with the series feedback of their source
   impedance at the RF tone, gave -11.59 dBm. Taking the mixer's coefficients as the first lo harmonic of its
   transfer with the quad frozen at 9 phases over half an lo period gave -11.75 dBm (``model``, tt, extracted).
   Doubling the LO raised the transient's figure to -15.0 dBm, so incomplete switching is part of the gap.
   The rest is taken to be charge on the quad, source and tail nodes at 2.4 GHz, which no dc run sees. The
   model keeps the specification's method and reads 5.4 dB high at typical, so the row ``iip3_two_tone``
   holds the transistors to the same -20 dBm at every corner. The next note replaces this model's mixer.

Mixer intercept from dc runs, 3.9 to 6.4 dB above the transient
   With its mixer taken from the frozen-phase dc sweeps, the model put the chain at -11.75, -12.97 and -10.46 dBm
   at tt, ss_cold and ff_hot (``model``, commit 15cd463, extracted cores), 5.75, 3.90 and 6.44 dB above the
   two-tone transient at the pins. A staircase with the LO running did not close the gap. The I mixer's gates
   were driven through 200 ohms from the bias line plus and minus half of 17 offsets up to 0.4 V, the outputs
   were held at their bias by 10 nF, and the LO-fundamental current of the quad was read over the last 2 of the 6
   LO periods of each step. At tt this gave an own intercept of 0.88 V at the gate-source voltage, above the
   frozen sweeps' 0.50 V, because the quad's third order opposes that of the transconductor pair. The source
   resistors feed back only the pair's part, which the same steps read at the sources, so the mixer referred to
   its gate-source voltage is 0.96 V. Two tones at 10 and 15 MHz on the same gates, read at the LO's sidebands,
   give 0.92 V, and two tones at 2.395 and 2.400 GHz give 0.37 V. The mixer's third order at the RF is therefore
   about 8 dB above its third order at dc, and with the staircase the model read 7.0, 6.3 and 13.2 dB high
   (commit e5a8aec). 50 fF from each tail to ground lifts the RF figure to 0.48 V, while 25 fF between the tails
   lifts it only to 0.38 V, so the difference is carried by the tails' common mode at twice the RF, which no dc
   run sees (scratch runs of the model bench's circuit, tt, extracted cores).

   The mixer's intercept is now taken at the tank from a two-tone transient of the mixer alone. Two current
   tones of 35 uA at 2.395 and 2.400 GHz drive the tank with the LNA's input quiet, and the products are read at
   the mixer output from 50 to 250 ns. The figure holds the tank's own products too, which alone put the tank
   at 2.1 V (-10 dBm at the pins) at tt. The LNA and the IF buffer keep their swept-bias runs, and the
   staircase's figure is still printed as ``mixer_staircase_iip3_dbm``. For the mixer stage this departs from
   the specification's third-order coefficients from swept-bias benches, because no swept-bias run reaches the
   tails at twice the RF. The model bench also runs the chain's
   two-tone transient at -40 dBm a tone, and the row ``model_iip3_error`` holds the two within 1.5 dB as
   available power. The model now reads slightly low (``signoff sim signoff/frontend.toml model --corner
   tt,ss_cold,ff_hot``, commit 17ef96b, extracted cores):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Model, pins (dBm)
        - Model, available (dBm)
        - Two-tone, pins (dBm)
        - Two-tone, available (dBm)
        - Error (dB)
      * - tt
        - -17.97
        - -17.09
        - -17.49
        - -16.62
        - 0.47
      * - ss_cold
        - -17.67
        - -16.80
        - -16.87
        - -16.01
        - 0.79
      * - ff_hot
        - -17.20
        - -16.42
        - -16.90
        - -16.12
        - 0.30

   The model's gains against code moved by at most 0.0001 dB, because the mixer's conversion gain still comes
   from its own transient, so the trim table was not regenerated. The model's own chain figure at code 15 is
   -18.45 dBm at tt and -17.61 dBm at ff_hot. The model bench takes
   196 CPU seconds at tt in place of 128, while the ``two_tone`` testbench, which no row reads now, is left to
   be run by hand.

Testbenches
-----------

Bias currents unreadable once the bias cells were drawn
   The wake-up and start-up testbenches read the reference's core, start-up and output currents, the IF
   buffers' sinks and the mixer bias mirror by device name, and extraction renames every device. Each current
   now comes from a copy of its device in ``benches/sense_bias.inc``, fed by voltage followers from labelled
   nets, so the copies load nothing. Under mismatch a copy draws its own offset, so each figure is read
   against the same copy's operating point. At tt the wake-up reads 2.60 to 2.64 us over codes 3, 8 and 15
   (``mode_change``, seven cells extracted).

Chain transients a third longer with every cell extracted
   One chain transient at tt took 34.8 CPU seconds with three cells extracted and 45.7 s with seven, run side by
   side on the same commit (``chain``, 10 ps step). Magic extracts one device a finger, so the IF buffers grew
   from 8 devices to 28 a copy, the mixer bias from 9 to 26 and the reference from 36 to 43. Leaving one cell
   schematic at a time took off 4.2 s for the IF buffers, 2.0 s for the mixer bias and 0.7 s for the reference
   (single runs with other work on the machine). Every chain transient now runs 110 ns and reads its Fourier
   window from 10 ns, which moved the gain at tt by under 0.001 dB and the image rejection from 86.3 to 86.6 dB
   (``chain``, extracted). The two-tone transients keep their 50 ns settling time, because with 20 ns the
   mixer's own intercept moved by 0.2 dB and the chain's by 0.1 dB (``model``, tt).

Image rejection at ss_cold moved by 2.5 dB
   Without mismatch the two paths differ only by their LO, and the image rejection at a corner reads what is left
   of the transient's numerical error: a gain ratio under 0.001 dB and a phase error under 0.005 degrees. With
   the four bias cells drawn and the Fourier window read from 10 ns, it moved from 86.3, 88.1 and 86.5 dB to
   86.6, 90.6 and 85.6 dB at tt, ss_cold and ff_hot (``chain``, clean clones of commits 528aff6 and 5c130f8). At
   tt the window's start alone moved it from 86.3 to 86.6 dB on the same seven cells (``chain``, 120 against
   110 ns); the other corners were not separated by a run. Every figure stays some 50 dB above the 35 dB row,
   which the mismatch samples hold (45.5 dB at the least).

Trim table kept through the drawing
   With the four bias cells drawn, the model's gain moved by -0.002, -0.018 and -0.006 dB at tt, ss_cold and
   ff_hot (``model``, seven cells against three extracted), under a fifth of one code's step, and the corners
   kept their codes 9, 15 and 4 (``trim``). The procedure's table was not regenerated.

CI time over the hold
   The whole ``.ci/run`` is held to 110 CPU minutes and 25 minutes on 8 cores. With the power-down rows and the
   Q path in, a clean clone of commit 528aff6 took 111 CPU minutes and 21 minutes, after the chain transients
   went from 150 to 120 ns, the chain noise estimate from a 4 to a 10 ps step and the two-tone deck out of the
   run. Drawing the four bias cells then made each chain transient about a third longer (the note above). The
   chain transients were cut to 110 ns, the saturation, start-up, power and power-down windows went from a 4 to
   a 10 ps step, and the mixer's staircase left the model bench, and a clean clone of commit 5c130f8 took 110
   CPU minutes and 22 minutes with all seven cells extracted. By the file times of its run folders the trim
   testbench took 54 of those minutes, the model testbench 17 and its planted fault 15, the saturation and
   start-up testbenches 12. A clean clone of commit 611ec93, whose only changes were documents, a comment and
   a layout refactor with byte-identical GDS, gave the same figures in 107 CPU minutes and 21 minutes. Clean
   clones of the same work have differed by up to a fifth, so the hold is met with little margin; a coarser chain step is no lever left, since the 10 ps step already lies 0.021 dB above a
   5 ps one (the note below).

Chain step against a finer one
   At tt the chain's gain read 19.835 dB at a 5 ps step, 19.856 dB at 10 ps, 19.870 dB at 12.5 ps, 19.887 dB at
   15 ps and 19.918 dB at 20 ps (``chain``, three cells extracted). The 10 ps step already lies 0.021 dB above
   the 5 ps one, and 12.5 ps would lie 0.035 dB above it, so no coarser step meets the 0.02 dB that the run time's
   levers allow. A 12.5 ps step took 35.1 CPU seconds against 36.5 s at 10 ps (runs under different loads), since ngspice's own
   step control sets most steps.

Saturation windows stepped at 4 ps
   The 30 ns windows with the LO running, from which the saturation and start-up testbenches read each
   device's least Vds - Vdsat, stepped at 4 ps. At 10 ps every margin moved by under 1 mV (163.11 against
   164.01 mV at ss_cold, code 15, sample 2, the least of the run), and the saturation testbench took 124 in
   place of 235 CPU seconds for six runs (``saturation`` and ``startup``, ss_cold, two samples, seven cells
   extracted). Both windows now step at 10 ps. So do the power testbench's and the power-down testbench's 30 ns
   windows, where the off current at tt moved from 0.0241 to 0.0238 uA, the switch stress by 0.05 mV and the
   power by 0.0001 mW, and the two took 31 in place of 60 CPU seconds (``power_down`` and ``power``, tt).

Mixer staircase run in every sign-off
   The model bench ran the mixer's swept-bias staircase at every corner, and again under the planted
   degeneration fault, although the model takes the mixer's intercept from its two-tone transient and no row
   reads the staircase's figure. The staircase now runs only in the ``model_staircase`` testbench, by hand
   (``signoff sim signoff/frontend.toml model_staircase``), which prints the model bench's figures and
   ``mixer_staircase_iip3_dbm`` beside them.


Sign-off over 130 CPU minutes
   With the power-down rows in, one whole ``signoff run signoff/frontend.toml`` took 135 CPU minutes (bash's
   ``times``, clean clone of commit 79418b1), 76 of them in the trim testbench, where 10 of the 11 parts were
   trimmed off code 8 and so ran nine chain transients each. The chain transients now step at 10 ps in place of
   8 ps, which moved the gain by +0.007, +0.001 and +0.010 dB at tt, ss_cold and ff_hot (``chain``, extracted)
   and saves a fifth of each run. The trim table was made from 8 ps runs. The shift is under a tenth of one
   code's step, so it was not regenerated.

Chain transients settled for 50 ns that they did not need
   With the Q path in, the trim testbench took 56 of the sign-off's 97 CPU minutes (clean clone of commit
   15cd463), in nine chain transients of 150 ns for most parts. On the chain's own waveforms of that run, the
   Fourier window's gain moved by at most 0.001 dB as its start went from 10 to 50 ns after the operating
   point (``chain``, tt, ss_cold and ff_hot, extracted cores). Every chain transient now runs 120 ns and reads
   from 20 ns, which saves a fifth of each. The gain at tt read 19.8564 dB against 19.8567 dB. The trim table
   was not regenerated, because its gains move by under 0.001 dB. The chain noise estimate stepped at 4 ps,
   and now steps at 10 ps as the other chain transients do, which moved it from 9.191 to 9.169 dB at tt
   (``chain_noise``, extracted cores) and cuts its run from 80 to 34 CPU seconds.

Settling times read 44 us
   A bare ``>`` in an ngspice control line redirects the output to a file, so a comparison written that way gave
   a wrong value without an error. Comparisons in control code are written ``gt``, ``ge`` and ``le``, and the
   mode-change settling times are taken by ``frontend/settling.py`` from the testbench's waveforms.

Start-up window run at 0 V
   ngspice keeps an ``alter`` of a source's dc value through ``reset``, so the LO window after the ramps ran with
   the supply at zero. The supply level is a parameter (``held``) that ``alterparam`` sets before each run.

Scratch runs disagreed with ``signoff sim`` by 3 to 13%
   signoff's start-up file sets ``ngbehavior=hsa``. Every plain ngspice run of a block must set it too.

Saturation margins unreadable on the extracted cores
   An extracted netlist renames its devices, so ``@m`` probes into a drawn cell fail. Each LNA and mixer device
   now has a sense device in the testbench (``benches/sense_devices.inc``) of the same size, whose terminals are
   copied by voltage-controlled sources from labelled nets (mid_p, mid_n and replica_mid of ``lna_core``,
   tail_p and tail_n of ``mixer_core``), and its own Vdsat is read. On the schematic the sense devices gave the
   real devices' margins to 0.01 mV (``saturation``, ss_cold). Under mismatch each sense device draws its own
   offset, which moves its Vdsat by a few millivolts.

Stability minimum never inside the sweep
   Swept to 10 GHz, mu was still falling. Above its last gain, near 2.5 to 6 GHz, the LNA two-port is passive
   and mu equals 1/\|S22\|, which creeps towards 1 from above as the output becomes a lossless capacitor, so the
   least value lies at the top of any sweep (1.0026 at 10 THz in a scratch run). The testbench sweeps a
   four-port to 100 GHz and forms the 100 ohm differential and 25 ohm common-mode two-ports. A least value at
   the last point is accepted only where the two-port is passive over the top decade, since a passive two-port
   cannot have mu below 1, and anything else fails the measurement.

Noise figure of the trimmed part
   The trim testbench runs the LNA's ``.noise`` at the picked code at each of its four supply and temperature
   points, in the same ngspice process. Its source resistors are the chain testbench's, at the run's
   temperature, so the figure is taken as 1 + (N - Ns) T / (Ns T0), with N the output noise and Ns the
   source resistors' part of it. At tt, 85 C and 1.62 V both testbenches gave 4.371 dB (``trim`` and ``noise``,
   schematic).

Frozen LO phases never reached the switches
   ``chain_noise`` set the LO sources' dc level to freeze the quad at eight phases, but the LO is AC coupled
   through ``xclo``, so every phase ran at the crossing, where the quad splits each current evenly. The eight
   IF noise densities were equal (3.259e-16 V²/Hz at tt), and the double-sideband estimate read 8.67 dB. The
   testbench now holds the phases with a current source between the switch gates, scaled from the LO swing at
   the gates in its own transient and the gate-to-gate resistance from an operating point. The densities then
   run from 3.26e-16 to 3.83e-16 V²/Hz and the estimate is 9.05 dB (``chain_noise``, tt, extracted).

Measurements
------------

Chain IIP3 from a two-tone transient
   Two equal tones at 2.395 and 2.400 GHz with the LO at 2.41 GHz put the fundamentals at 15 and 10 MHz and
   the third-order products at 20 and 5 MHz, every one a multiple of 5 MHz, so a 200 ns window from 50 to
   250 ns holds whole periods of all of them. The chain's gain falls 0.6 dB with two tones of -30 dBm each and
   1.7 dB at -25 dBm, so the testbench runs -40 and -35 dBm, where it moves 0.15 dB. The intercept is referred
   to the pin voltage at 100 ohms. The pins see 0.87 dB less than the available power, so the available-power
   figure is 0.87 dB higher. With one tone the 5 MHz bin still reads 8.6 uV at -40 dBm, because the bias
   settles with a time constant near 200 ns, and the figure at -40 dBm is good to about 0.2 dB (``two_tone``,
   tt, extracted).

Resistor noise
   One ``.noise`` run of a res_high_po (W = 0.35, L = 20, about 21 kohm) against an ideal resistor of the same
   value gives a ratio of 1.000 at tt, ss_cold and ff_hot (``resistor_noise``), so the kit's poly resistor makes
   4kTR of noise in ngspice and the noise figures count its noise.

Layout
------

Trim units folded into two fingers
   Drawn as two 4 um fingers, each 8 um unit fell in a narrower model bin with more output conductance, and the
   ratio error at ss_cold, code 0 rose from 1.52% to 1.84% (``trim_mirror``, schematic with nf = 2 and extracted
   alike). Each unit is one finger on its own diffusion, as in the schematic.

Mixer tail and source wiring near 18 fF a net
   Metal1 along every source and drain strip coupled each strip to its neighbours, and the first extraction gave
   18.6 fF on tail_p and 17.5 fF on s_p, with 3.9 fF between g_p and g_n from the metal1 straps of the gate bars.
   Strips carry metal1 only at their vias, and the transconductor bars are li1 alone: 11.2 fF on the tails,
   9.2 fF on the sources and 6.0 fF on the gates (``mixer_core``, extracted).

Gate net doubled by contacts at both ends
   Gate bars on both sides of the input row put 35.3 fF on g_p, 9.6 fF of it to g_n (extracted). One bar a
   half, on opposite sides of the row, gives 18.4 fF and 1.4 fF, for about 12 ohms of gate resistance a device
   by hand.

Tank wiring on d_p
   A metal2 plate joining the tank capacitor's two gate bars put 35.8 fF of wiring on d_p. The bars are joined
   by metal1 risers at the ends, and the vss strips go up to a metal2 plate, which gives 29.8 fF. The tank was
   then centred with 22 fingers of 2.35 um (``lna_gain``, extracted, table below).

Unused vdd port shorted to vss in LVS
   The vdd port of ``lna_core`` needs a label on a drawn shape, and its metal1 square first overlapped the
   substrate ring. It now sits clear of the ring.

Corner shift depends on the finger split
   The kit scales each corner's threshold shift with an instance's total width and length, while Magic
   extracts every finger as its own 4 um device. One nf = 48 device and its 48 fingers drew equal current at tt
   but differed by +11% at ss_cold and -5.5% at ff_hot (scratch testbench, schematic). Schematic corner figures
   of multi-finger devices therefore differ from the extracted ones, and the extracted figures are the ones
   signed off. The replica ratio reads 0.07 to 2.70% extracted against 0.31 to 1.30% on the schematic at
   ss_cold and ff_hot (``lna_core``).

Tank series resistance by hand
   With the kit's poly sheet resistance of 48.2 ohm/sq, a 2.35 um finger at L = 0.5 fed from both ends gives
   about 0.9 ohm over 22 fingers, plus 0.3 ohm of stub. The channel of a one-finger device at Vgs = vdd (901
   ohms for 2.4 um at tt from the kit's model), fed from both ends, gives about 3.5 ohms. With contacts and
   metal, about 7.3 ohms in series with 220 fF, a Q near 40, costs about 0.45 dB of gain on a 630 ohm tank that
   no simulation shows.

Reference tail4 in two pieces
   Each mixer output unit fed its own finger of xmc4, and nothing joined the two drains, so LVS found tail4 as
   two nets and xmc4 as two devices. A met2 line over the unit row joins the two drains.

Reference devices beyond 15 um of a tap
   Magic's latch-up rules (LU.2 and LU.3) flagged the upper unit row and the cascode row in the middle of the
   cell, more than 15 um from the ring, and the middle of the 32 um pfet row. Substrate strips run across the
   cell above the unit row and above the cascode row, the lower one in li1 alone because the tails cross it in
   met1, and a well tap stands between xm3 and xm4 in a gap widened to 1.59 um, so the two see mirrored
   surroundings.

Leaf cell rows against wrong copies
   Each new cell's own row was run once on a copy of the cell with a slip in it, outside the repository, to show
   that the row can fail. The reference's is under Reference and trim mirror. The mixer bias with its fingers split 8, 6 and 2
   in both layout and schematic, which LVS still matches, read 50.1, 50.4 and 49.9% against 3% at tt, ss_cold
   and ff_hot (``replica_current``). The IF buffer with its followers' bodies on vss and no deep n-well read a
   gain change of 0.171, 0.190 and 0.146 dB against 0.065 dB (``supply_gain``), with its sink units at l = 0.5
   a current error of 62, 45 and 71% against 5% (``sink_current``), and with 2/0.35 um drain switches a sink
   margin of 28.7 and -22.7 mV at tt and ss_cold against 50 mV (``sink_headroom``). The mode control with
   inverters four times as wide drew 140.1 nA at ff_hot against 100 nA (``off_current``). Every figure is from
   the cell's own configuration, extracted where the copy was drawn, and from the schematic for the reference.

Layout fault patches left behind by the split
   The planted layout faults of ``mixer_core`` and ``trim_mirror`` were patches of ``layout/draw.py``, which the
   split into one file a cell and ``layout/shapes.py`` left without their target, so ``git apply`` refused them
   and their fault checks could not run. Both patches now aim at the new files, and each was applied and its
   check run again (``signoff run signoff/mixer_core.toml --only faults``).

Start-up fault missed once the reference was drawn
   The planted start-up fault ties the kick device's drain to vss in the reference's schematic alone. With the
   reference simulated from its extracted layout the patch no longer reached the chain, and the wake-up would
   have passed. The patch now moves the drain in ``layout/reference.py`` as well, and the wake-up reads 6 us, the
   whole window, at every code (``mode_change``, tt). A first whole run still found no failure, because the
   fault's entry did not draw the cells again after the patch; it now names ``make layout`` as its build, and the
   wake-up fails at all nine corners and codes (``signoff run signoff/frontend.toml --only faults``).

Resistor model after extraction
   Magic extracts each res_high_po as the kit's fixed-width model (``res_high_po_1p41``, ``res_high_po_0p35``)
   where the schematic names the generic one. From the two models, a unit of 1.41 x 4.85 um reads within about
   0.1% in both, while a whole 1.41 x 23 um resistor reads about 1.6% higher extracted (calculation from the
   model files, not a run). The mixer bias's 0.35 um resistors read alike in both at tt (``mixer_bias``, 10 uA).

Mixer bias at slow, cold
   At ss_cold lo_bias sits at 1.42 V, so xsource_lo has 0.20 V across it and its leg reads 2.0% low against the
   3% of the mixer bias's own row (``replica_current``, extracted). The mirror's input, ibias, sits at 0.40 V,
   which is all the room left for the reference's cascoded output (xmc4 over two units). No row reads that
   device's margin directly. The reference's own row holds its output's rise with the supply to 0.78% at
   ss_cold, which a cascode out of saturation would not (``supply_change``, extracted).

LNA gain across the band
------------------------

Pin-to-tank gain with the mixer as load, code 8 (``signoff sim signoff/frontend.toml lna_gain --corner
tt,ss_cold,ff_hot``, extracted cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.40 GHz (dB)
     - 2.44 GHz (dB)
     - 2.48 GHz (dB)
     - Peak (GHz)
   * - tt
     - 23.71
     - 23.80
     - 23.70
     - 2.440
   * - ss_cold
     - 22.93
     - 22.87
     - 22.64
     - 2.410
   * - ff_hot
     - 24.14
     - 24.34
     - 24.37
     - 2.465

LNA gain against code
---------------------

Pin-to-tank gain at 2.40 GHz (``signoff sim signoff/frontend.toml lna_gain --corner tt,ss_cold,ff_hot --at
code=0,8,15``, extracted cores). The pin error is 20 log|1 + S11|, the pin voltage over a matched pin's for the
same source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (dB)
     - Code 8 (dB)
     - Code 15 (dB)
     - LNA current at code 8 (mA)
     - Pin error at code 0 / 8 / 15 (dB)
   * - tt
     - 22.54
     - 23.71
     - 24.33
     - 1.19
     - -1.45 / -0.87 / -0.51
   * - ss_cold
     - 21.49
     - 22.93
     - 23.71
     - 0.86
     - -1.34 / -0.87 / -0.56
   * - ff_hot
     - 23.21
     - 24.14
     - 24.62
     - 1.67
     - -1.36 / -0.76 / -0.39

With the gate spiral the trim moves the LNA gain by -1.2/+0.6 dB at tt, and the pin error moves with code much
as at every corner, so a corner's reading is mostly its gain.

Reference output current against supply
---------------------------------------

``signoff sim signoff/frontend.toml reference_dc --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98`` (reference
schematic, trim mirror extracted). The LNA bias is the sum of the trim mirror's two outputs at code 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - ib_trim (uA)
     - ib_mixer (uA)
     - ib_buffer (uA)
     - LNA bias (uA)
   * - tt
     - 1.62 / 1.8 / 1.98
     - 9.971 / 10.009 / 10.041
     - 19.95 / 20.02 / 20.09
     - 19.95 / 20.01 / 20.07
     - 53.56 / 53.88 / 54.13
   * - ss_cold
     - 1.62 / 1.8 / 1.98
     - 7.239 / 7.270 / 7.296
     - 14.48 / 14.54 / 14.60
     - 14.49 / 14.54 / 14.58
     - 38.87 / 39.11 / 39.31
   * - ff_hot
     - 1.62 / 1.8 / 1.98
     - 13.59 / 13.64 / 13.68
     - 27.19 / 27.29 / 27.37
     - 27.17 / 27.26 / 27.33
     - 72.94 / 73.41 / 73.76

Before the cascodes the outputs rose 8.1% (ib_trim) and 4.5% (ib_mixer) from 1.62 to 1.98 V at tt. They now
rise 0.7%, and the LNA bias 1.1%.

Crossings
---------

Each block's shortest testbench at the crossings of the specification's ranges that the locked corners do not
reach: slow at 85 C, fast at -40 C, typical at both temperature ends, and passives against transistors (slow with
resistors and capacitors low at -40 C, fast with them high at 85 C), each at 1.62 and 1.98 V. Made by ``make
crossings`` (``scripts/crossings.py``, ``signoff sim`` of ``crossings/frontend.toml`` and
``crossings/trim_mirror.toml``, extracted cores). Noise, S11 and the margins are the worst over codes 0, 8 and
15.

.. include:: crossings.rst

The table was made again on the seven drawn cells, with the power-down devices and the Q path in (``make
crossings`` on commit 984e3e4, every cell extracted). One case misses a row
at codes that no slow part is trimmed to. At slow process, 85 C and 1.62 V the LNA noise figure at code 0 is
6.30 dB against 6 dB, and 5.97 dB at code 2, 5.70 dB at code 4 and 5.26 dB at code 8 (6.20, 5.88, 5.61 and
5.18 dB at 1.98 V; ``noise`` at the ss_hot crossing, extracted). The second mixer's transconductors add their
noise at the tank, which raised code 0 from the 6.03 dB that the table read before the Q path, about as the
plan's count of 0.25 dB gave. A slow part reads low and is trimmed up: in the yield run the 50 slow samples read
0.83 dB below the typical ones on average and took codes 7 to 15 (``doc/yield.rst``). The case stays in the table
as a miss and is not a row. Everything else holds: chain gain 18.73 dB or more at code 8, S11 -12.7 dB or better,
saturation margins 139 mV or more, load drop 331 mV at most, start-up at both ramps, and the trim ratio within
0.92%.
