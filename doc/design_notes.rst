Design notes
============

Each entry is a design failure met while building the chain, with its cause and the fix. Figures come from
the schematic (no block is drawn yet) and name the testbench and corner that gave them.

Deviations from the block table
-------------------------------

``mixer_core`` has a ``bias`` port between ``out_n`` and ``vss``. The two current sinks of the transconductor
need a gate bias, and the block table gives the core no net for it.

``lna_core`` has a ``cascode`` port after ``bias``. The trim current enters at the cascode gate line, and a
res_high_po in ``lna`` drops it to the input gate line (``bias``), so the parent needs both nets. The ``vdd``
port is kept for the block table, although nothing inside the cell uses it any more.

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
   gives 4.90 dB at tt (``noise``). The 4.5 dB target at typical is missed.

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
   The 10 kohm loads to ground take 80 uA a side on top of the sinks. The sinks were cut from 160 to 100 uA.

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

Reference and trim mirror
-------------------------

Start-up pull-up in a model bin with negative Pclm
   A pfet of W = 0.42, L = 20 falls in a bin whose Pclm is negative, which ngspice's model check would refuse.
   The pull-up is three L = 6 devices in series, which also brings its current at ff_hot, 1.98 V from 0.64 to
   0.23 uA.

Trim output sigma of 5.8%
   The first sizing (nfet L = 1, pfet L = 2) was too small for matching. The core is nfet W = 20, L = 2 with pfet
   W = 32, L = 4, and the output sigma is 2.6% (``reference_dc``, 10 samples at tt).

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

Testbenches
-----------

Start-up window run at 0 V
   ngspice keeps an ``alter`` of a source's dc value through ``reset``, so the LO window after the ramps ran with
   the supply at zero. The supply level is a parameter (``held``) that ``alterparam`` sets before each run.

Scratch runs disagreed with ``signoff sim`` by 3 to 13%
   signoff's start-up file sets ``ngbehavior=hsa``. Every plain ngspice run of a block must set it too.

Measurements
------------

Resistor noise
   One ``.noise`` run of a res_high_po (W = 0.35, L = 20, about 21 kohm) against an ideal resistor of the same
   value gives a ratio of 1.000 at tt, ss_cold and ff_hot (``resistor_noise``), so the kit's poly resistor makes
   4kTR of noise in ngspice and the noise figures count its noise.

LNA gain against code
---------------------

Pin-to-tank gain at 2.40 GHz with the real mixer as load, one AC run at each code and corner
(``signoff sim signoff/frontend.toml lna_gain --corner tt,ss_cold,ff_hot --at code=0,8,15``, schematic). The
pin error is 20 log|1 + S11|, the pin voltage over a matched pin's for the same source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (dB)
     - Code 8 (dB)
     - Code 15 (dB)
     - LNA current at code 8 (mA)
     - Pin error at code 0 / 8 / 15 (dB)
   * - tt
     - 19.87
     - 20.54
     - 20.86
     - 1.25
     - -1.22 / -0.34 / +0.19
   * - ss_cold
     - 19.00
     - 20.00
     - 20.48
     - 0.84
     - -1.88 / -1.05 / -0.53
   * - ff_hot
     - 20.05
     - 20.55
     - 20.80
     - 1.84
     - -0.39 / +0.44 / +0.95

The trim moves the LNA gain by -0.67/+0.32 dB at tt and -1.0/+0.49 dB at ss_cold, more than the plan's
-0.5/+0.3 dB, because the capacitive match makes Re(Zin) and s follow gm more closely. The pin error moves
about as much as the gain, so a source-referred reading moves about twice as fast as the pin-referred gain
over the codes. The procedure's table holds both.

