Design review
=============

busdrv is a class AB column-bus driver. Its nMOS input pair folds into pMOS
cascodes, MN is driven from Y and MP from X through the phase inverter (MI and
MD), and a class AB control loop of sense devices and minimum-current
selectors sets the gates of M9 and M10 through line S. Compensation is
cascoded Miller with CC1 and CC2.

The plan for busdrv was reviewed twice before any design work. In the first
review three reviewers, who had only the requirements and the plan, each
looked for one kind of failure across the whole design (ordinary operation,
limits and mode changes, budgets). They worked cases through by hand with
short ngspice runs on the sky130 models and small-signal macromodels of their
own. The second review found three cases by reading the plan, and nothing was
simulated for it. The plan was changed after each review as the table shows.

How the table is kept
---------------------

- Rows R1-1 to R1-9 are the first review's findings and R2-1 to R2-3 the
  second's.
- The fix column states the rule that the plan now gives for the part that
  builds it.
- The last column names the part of the plan that builds the covering test or
  run, and the row in ``signoff/pending`` that stands for it where there is
  one. When the test is built, the column names the test instead.

A later review of the changed plan found cases C-1 to C-5. C-1 and C-4 came
with the ACM extraction and have rows below. C-2, C-3 and C-5 belong to the
sizing and the operating point, and get their rows when those are built.
Rows E-1 and E-2 are cases that the cascode generator and selector work found
in its own ngspice runs.

So far the project holds the repository, the ``pair_unit`` and ``mim_unit``
leaf layouts with their DRC, LVS and PEX through ``signoff run``, a hand check
of the MIM unit's capacitance, the ACM table with its second simulation at tt
(doc/acm.md), and the cascode generator and selector cells with their ngspice
checks (doc/cascode.md, doc/selector.md). Of the last column the mismatch rows
of R2-2, the ports of R2-1 and the tests of R1-7, R1-8, C-1, C-4, E-1 and E-2
are written, and parts of R1-1, R1-5 and R2-3.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1-1
     - Equation (A2.7) in Class AB CMOS Operational Amplifier for Low Supply
       Voltage (thesis), annex 2, is the law of the unsplit form of the
       selector in section 4.2, and it treats IP and IN differently. Solved
       with the ACM f, it holds IP at 0.72 IQ at full sink but lets IN drop to
       0.09, 0.04 and 0.02 IQ at full source for iB of 0.1, 1 and 3. This is
       far below the 0.3 of the stretch row and the IQ/2 the plan claimed.
     - high
     - The tool derives the split selector's relation from (A2.1) of the same
       annex and sizes IQ from it. It also predicts the idle current at full
       sink and at full source.
     - ``gorvik selector`` solves (A2.7) as the thesis states it, the unsplit
       circuit's own relation and the split relation (doc/selector.md). Tests
       in tests/selector.test require the same idle current with iP and iN
       swapped under the split relation, and the thesis form's asymmetry at
       the swing rows' currents. Tests cells-6.1 to cells-6.6 hold each stack
       circuit to its relation in ngspice at tt_27 (within 4.5 %), and the
       cells-3 tests hold the selector cell's idle currents at full sink and
       full source to the prediction at tt_27 and ss_m20 (within 11 %). The
       swing bench must still hold imin_ratio against the prediction at each
       corner (``gorvik:bench:imin_ratio``). See also E-1.
   * - R1-2
     - The class AB control is a second feedback loop that the plan neither
       sized nor measured. In the mid band the cascoded capacitors move MP and
       MN together (540 and 432 uS per volt where the load needs 108), and MP
       cuts off after 37 mV on a falling edge. With MD at 0.8 uA a 10 mV
       follower step grew to 0.26 V within 3 us while the main loop probe read
       92 degrees.
     - high
     - The loop is designed with a crossover frequency and a phase margin of at
       least 55 degrees at every corner. The selector node is part of the
       small-signal model, MD's current has a floor and gm_P CC2/CC1 is sized
       for balance.
     - Covered by the classab bench and its rows (``gorvik:bench:classab``),
       probed as in R2-1. The settle bench prints the least MP and MN current
       and the small-step overshoot, and a .pz run of the full schematic must
       show no right-half-plane pole. None of these is built yet.
   * - R1-3
     - (A3.5) in Class AB CMOS Operational Amplifier for Low Supply Voltage
       (thesis), annex 3, drops the node capacitances and is then second order.
       It predicts 79 degrees where a model with node capacitances has 69, and
       77 degrees with CC at a quarter where the circuit has 13. At ff 85 C the
       Y side also has a pole pair near 29 MHz (cascode at 4 uA), so the loop
       gain crosses 0 dB three times. Reading the first crossing gives 115
       degrees where the last has 51.
     - high
     - A3.5 is kept with the node capacitances restored, and a full model adds
       SX, SY, F1, F2 and S. gm_c of each cascode is at least 3 gm1 (about 12
       uA a branch). The loop bench reports every crossing and the least
       margin.
     - Built with the open-loop matrix and the prediction check
       (``gorvik:size:matrix``, ``gorvik:size:predict``) as prediction rows for
       the pole nearest GBW and for PM. The loop bench prints crossings and
       gain margin at ff_85, ss_85 and tt_m20 (``busdrv:spec:pm*``). gorvik
       predict on the quarter-CC patch must predict a PM under 55 degrees
       (``gorvik:fault:cc_quarter``). None of these is built yet.
   * - R1-4
     - With CC1 returned to SX, which is referred to VSS, G is held against VSS
       above the dominant pole. PSRR then falls to about (CC2/CC1) GBW/f, which
       for a 10 MHz GBW at 100 kHz is 46 dB with CC1 = CC2/2 and 40 dB with CC1
       = CC2. Under the thesis's current split no value of CC1 meets both PSRR
       and PM.
     - high
     - CC1 returns to F1, the source of the pMOS cascode, which follows VDD.
       The matrix has a VDD column.
     - Covered by the psrr bench at each corner
       (``busdrv:spec:psrr_vdd_100k*``) and by a prediction row for PSRR at 100
       kHz within 3 dB (``gorvik:size:predict``). None of these is built yet.
   * - R1-5
     - The cascode generator of Class AB CMOS Operational Amplifier for Low
       Supply Voltage (thesis), section 3.4, places M3, M4, M9 and M10 near
       VDSsat(A), where gds is at least gms/A. An nfet 10/1 there has gms/gds
       of 38 (an effective VA of 1.5 V), but the plan took gds = ID/VA with VA
       of 10 to 15 V. The predicted gain came out 17 to 20 dB high and p1 7 to
       10 times low, which would fail a correct design. With (3.5) alone M9
       sits at 0.17 V at ff 85 C and the gain falls to 79 dB.
     - high
     - gds is read from a table against VDS, length and corner. The generator's
       design A is kept apart from the check's A, and VDS of M9 and M10 comes
       from the table. The sizing checks that VDS9 + VDS7 fits under VGS of MN
       at ff and fs 85 C.
     - The table of gds/ID and gms/ID against VDS at five inversion levels is
       built for every corner, length and finger width
       (``devices/sky130_acm.tcl``). The tests acmcheck-3.* hold VDSsat at A =
       10 of every device at tt to a drain sweep within 15 %, with the pfet at
       if = 1 as listed misses. ``gorvik cascode`` keeps the design A (1000)
       apart from the check A (20) and reads gms/gds and the VDS margin from
       the table. The cells-3 tests run each generator cell, whose driven
       device stands for M9 or M3 at the mirrors' density, at tt_27, ss_m20
       and ff_85, and hold its VDS within 15 % of the prediction, its gms/gds
       to at least 20 and the table's gms/gds at that VDS within 10 %
       (doc/cascode.md). Still to come are a prediction row for the gds of
       each device and VDS9 + VDS7 under VGS of MN (``gorvik:size:predict``),
       and the gain at ff_85 and fs_85 after extraction
       (``busdrv:spec:gain*``).
   * - R1-6
     - imin_ratio needs the output devices' currents. On the extracted netlist
       the devices are renumbered and @m[...] works only on the schematic, so
       the swing run stops with an error and loses low_v and high_v too, at all
       eleven corners.
     - medium
     - MP and MN get separate supply pins VDDO and VSSO, and benches measure
       them through 0 V sources.
     - Covered by the swing bench, which must print all three figures on the
       extracted netlist (``gorvik:bench:imin_ratio``). It is not built yet.
   * - R1-7
     - The weak-inversion maximum of gm/ID took a one-point spike near 90 pA on
       nfet_01v8 at -20 C (VT 6 mV low, Isq 10 % low). On pfet_01v8 the maximum
       sits at the 1 pA default abstol (Isq 15 % low at ss -20 C).
     - medium
     - The maximum is the median over a window of 100 pA to 3 nA, with abstol
       at 1e-15. The pfet then turned out to have no plateau at all (its gm/ID
       varies by 13 to 41 % in the window), so the sizing uses a fit in
       moderate inversion instead, and this method's figures and plateau
       spread are only reported beside.
     - Test extract-2.3 plants a spike of three times gm/ID in a model sweep
       and VT0 moves by less than 1 mV. A sweep with no point in the window
       (extract-2.4) and garbled ngspice data (extract-5.1 to 5.4) are
       refused.
   * - R1-8
     - Loading the kit through ``.lib`` of libs.tech/ngspice takes 14 to 17 s a
       process. With one device a run, extraction needs 15 core-minutes and the
       prediction sweeps 4.5 min, over the CI budget. The plan's note that
       ``.lib`` fails was true only of libs.tech/combined.
     - medium
     - Models are loaded from libs.tech/combined section by section (0.4 s).
       One process runs a whole corner, and all prediction sweeps run in one
       process.
     - The extraction loads the models section by section and runs one
       process a corner. CI prints its wall time as ``stage extract`` (16.5 s
       for all eleven corners in a .ci/run on a clean clone). The prediction
       sweeps are timed when they are built (``gorvik:size:predict``).
   * - R1-9
     - In a cascoded-Miller loop, CC at a quarter of its size can leave 50 to
       54 degrees of phase margin when the design has 82 to 105. The planted
       fault may then fail by only a few degrees.
     - medium
     - The tool predicts the quartered PM at each corner before layout. If the
       fault still passes, it is listed as a miss, and the design is not
       trimmed to catch it.
     - Covered by the ``[[fault]]`` entry cc_quarter with ``fails = spec:pm``
       and by the prediction beside it (``gorvik:fault:cc_quarter``,
       ``busdrv:spec:pm*``). It is not built yet.
   * - R2-1
     - The classab bench needs its probe in series with line S, between the
       selectors and the gates of M9 and M10. Benches are plain decks that
       signoff also runs on the extracted netlist, where S is an internal net
       cut into RC segments with generated names and no port reaches it.
       classab_pm_deg could then be measured only on an edited schematic, and
       the wiring capacitance on S, X, Y and G would stay out of the 55 degree
       check.
     - medium
     - busdrv splits line S into two ports, SO from the selectors and SI to the
       gates of M9 and M10, joined at the level above. Benches join them
       through a 0 V source, and the classab bench places its probe there.
     - Covered by the classab bench on the extracted netlist
       (``gorvik:bench:classab``) and by the port list of busdrv's LVS
       (``busdrv:lvs:busdrv``). The ports SO and SI are already named in
       ``signoff/busdrv.toml``. The bench and the block are not built yet.
   * - R2-2
     - No binding figure is simulated with mismatch. Only the offset bench runs
       mismatch samples, and it is a stretch row. At ff 85 C the gain moves by
       about 0.05 dB per mV of VDS on M9 (79 dB at 0.17 V, 83 dB at 0.25 V). A
       design with M9 and M10 at 0.20 V has 80.5 dB and passes, but a threshold
       mismatch in the shared VCN generator that lowers both by 15 mV leaves
       about 79.7 dB, under the 80 dB limit. Quiescent current, phase margin,
       supply rejection and settling have the same gap.
     - high
     - Each binding figure gets a project row in ``signoff/busdrv.toml`` that
       runs it on fixed-seed mismatch samples at its worst corner and holds
       every sample to the locked limit. The rows are gain_mismatch,
       gbw_mismatch, pm_mismatch, iq_mismatch, psrr_vdd_100k_mismatch and
       settle_mismatch.
     - The six rows are written in ``signoff/busdrv.toml``, 40 samples each at
       one corner with the reason for that corner. They fail until their
       benches exist and stand pending under the locked rows
       ``busdrv:spec:gain*``, ``gbw*``, ``pm*``, ``iq*``, ``psrr_vdd_100k*``
       and ``settle*``. No bench is built yet.
   * - R2-3
     - Nothing in the plan checks the class AB loop's margin where MD idles.
       With MD at 2 uA, gm of 36 uS and C_G + CC1 of 0.5 pF, the pole at G is
       at 11 MHz, above an 8 MHz crossover. At full sink MP may idle at 0.3 IQ,
       so MD carries 0.6 uA and the pole falls to about 3.5 MHz, possibly below
       the crossover. The selector then passes almost only the IP copy, which
       raises its weight in the loop. The swing bench reads only levels and
       currents, and the settle bench sees only ringing that reaches OUT.
     - high
     - The classab bench also runs at full sink and at full source in the
       inverting configuration, and the least margin over the three states must
       be at least 55 degrees. MD's current floor is set at its idle current at
       full sink, not at rest.
     - MD's floor is MP's idle current at full sink over the MP to MD ratio.
       The cells-3 tests hold MP's idle current at full sink in the selector
       cell to the split relation's prediction (21.95 uA in ngspice against
       20.84 uA at tt_27, so MD carries 2.7 uA). The class AB loop at the
       three states is covered by the classab bench
       (``gorvik:bench:classab``), which is not built yet.
   * - C-1
     - The gate-side fit gets gm right, but its n (about 1.5 nfet, 1.95 pfet)
       is far above 1 + gmb/gm (about 1.23 and 1.25). Used on the source side
       it puts gms, the VGS shift for a lifted source and the source-side
       level too high, and VDSsat at A = 10 too low. A generator sized on it
       leaves about 0.45 V on M9 and M10.
     - high
     - The table keeps nb, the median of 1 + gmb/gm, beside n. gms = nb gm,
       the VGS shift is (nb - 1) VSB, and VDSsat and (3.7) take the
       source-side level if_s from gms/ID.
     - The planted bug ``tests/patches/nb_as_n.patch`` writes n as nb, and
       test acmcheck-4.3 must then fail gms, the VGS shift and VDSsat. At L =
       1, W = 5 it gave gms 18 to 29 % (nfet) and 46 to 65 % (pfet) high, and
       a shift of 181 and 339 mV against 73 to 76 and 84 to 88 mV in ngspice.
       With nb the same figures pass (acmcheck-3.*). The planted bug
       ``tests/patches/cascode_gate_level.patch`` sizes and predicts the
       cascode generator at the gate-side level, and test cells-4.1 must then
       fail the VDS of both generator cells at all three corners.
   * - C-4
     - The model bins follow finger width, not total width. A table taken at
       one width fails devices drawn with another. At L = 1 um the pfet's
       VT0 is 1.024 V with 1 um fingers and 1.084 V with 5 um fingers.
     - medium
     - The table is keyed by length and finger width (1, 3 and 5 um, one in
       each width bin), and the leaves draw only finger widths in it.
     - Test acmcheck-5.1 checks 1 um devices against the 5 um entries at L =
       1 um, and VGS must fail for both devices. The tests acmcheck-3.* check
       each width against its own entry.
   * - E-1
     - The first review solved (A2.7) with iN taken as the current of M4, the
       diode of the IN copy. Derived from (A2.1) for the circuit of figure
       4.2(b), the relation is f(iP) + f(iN - iB) = f(iN) + f(iB) with iN the
       current of M4, so the iN of (A2.7) is the reverse level of M1, iN - iB.
       In ngspice at tt_27 the unsplit stacks fed with 17.5 and 1.09 uA pass
       1.05 uA, the relation gives 1.09 uA, and (A2.7) read as the review read
       it gives 5.8 uA. The 0.02 to 0.09 IQ of R1-1 at full source therefore
       does not describe the unsplit circuit, whose idle current stays at 0.54
       to 0.60 IQ at the swing rows' currents.
     - medium
     - The tool keeps (A2.7) as the thesis states it and adds the unsplit
       circuit's relation beside it. busdrv uses the split selector, sized
       from its own relation, as R1-1 asks.
     - Tests cells-6.1 to cells-6.3 hold the unsplit stacks to the unsplit
       relation within 10 %, and cells-6.7 requires (A2.7) read with iN as
       M4's current to miss them by more than a factor of 2.
   * - E-2
     - The generator's series devices drawn as one finger of another length
       (L = 4 um against the unit's 1 um, r taken from the two entries'
       specific currents) put the nfet's VDS 20 % under the prediction at
       tt_27 and 34 % under it at ss_m20. The devices sit in another model
       bin whose source side differs from the unit's.
     - medium
     - MB5, MB7 and MA7 are drawn as parallel chains of the unit in series,
       r = parallel/chain, all in the unit's bin.
     - The cells-3 tests hold VDS within 15 % at tt_27, ss_m20 and ff_85
       (worst +10.2 %, nfet at ff_85). The first version's figures are from a
       run that was not committed.
