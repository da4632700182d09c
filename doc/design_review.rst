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

A later review of the changed plan found cases C-1 to C-5, a feasibility run
of the topology found F-1 to F-3, a run with a transistor-level selector found
K-1 to K-4, and a review of the class AB change found D-1 to D-4. Rows E-1 to
E-12 are cases that the project's own ngspice runs found. A review of the
first runs of the sized schematic found S-1 to S-4. S-1 to S-3 (the class AB
loop at high output levels, the settle bench's ringing and overshoot) are
mended on the schematic by the sense filter of S-5 (doc/classab.md), which
the classab, settle and loop benches cover at every corner. A review of
the benches on the schematic and of the layout plan found L-1 to L-5, of
which L-3, the density of a gain margin's reading, and L-4, the pending
list's wildcards, are mended and entered here.

So far the project holds the repository, the ``pair_unit`` and ``mim_unit``
leaf layouts with their DRC, LVS and PEX through ``signoff run``, a hand check
of the MIM unit's capacitance, the ACM table with its second simulation at tt
(doc/acm.md), the cascode generator and selector cells with their ngspice
checks (doc/cascode.md, doc/selector.md), busdrv's sizes and schematic
from ``gorvik size`` (doc/sizing.md), and the first bench of the block: the
op bench, which signoff runs on the schematic at all eleven corners and on 40
mismatch samples at two of them, with ``gorvik opcheck`` and ``gorvik
startup`` beside it (doc/sizing.md, "Operating point" and "Start-up"), and
the open-loop model of the block with ``gorvik predict``, which holds it to
ngspice at tt_27 (doc/model.md). The loop, psrr, settle and classab benches
run on the schematic at all eleven corners and the binding rows on 40
mismatch samples each (doc/schematic.md), and a study splits the supply
rejection into its paths (doc/psrr.md). The swing, noise, offset, cmrr and
couple benches are not built yet, and the block has no layout.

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
       circuit to its relation in ngspice at tt_27 within 10 % (split within
       7.1 %; the unsplit stacks at 35 and 2.19 uA miss by 10.6 % with the
       0.5 um selector unit and stand in tests/misses), and the cells-3 tests
       hold the selector cell's idle currents at full sink and full source to
       the prediction at tt_27 and ss_m20 (within 17 %). The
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
     - ``gorvik size`` sizes the loop from a first estimate with the selector's
       diodes, S, X, Y and G in it and draws a lag-lead network at SO that
       holds 55.3 degrees at every corner and state by that estimate
       (doc/sizing.md). The classab bench (benches/classab.sp) probes the
       loop with Middlebrook's two injections between SO and SI at rest and
       at 16 output levels at every corner. With the sense filter (S-5) it
       holds 56.59 degrees and 6.08 dB least over the eleven corners (rows
       classab_pm and classab_gm, doc/classab.md). The network comes from
       the bench, not from the sizing's first estimate. On 40
       samples the loop misses (classab_pm_mismatch, classab_gm_mismatch,
       pending). The settle bench prints the least MP and MN current on each
       edge and the 10 mV step's overshoot (S-3). .pz gives no usable pole
       on this block (E-4).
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
     - ``gorvik size`` keeps gm of M7 and M8 at 3.2 gm1 (14 uA a branch).
       The four-node matrix and the full model are built (doc/model.md).
       Test model-6.4 quarters CC1 and CC2 in the model at tt_27. (A3.5) in
       the thesis's form keeps 85 degrees, the matrix with its capacitances
       restored gives 18 and the full model has no margin left. ``gorvik
       predict`` holds the full model's pole nearest GBW (the SY pair, 52.4
       MHz against 55.9 MHz) and PM (69.2 against 72.0 degrees) to ngspice
       at tt_27, and its crossing rule takes the least margin over every
       crossing (tests model-3.7, model-3.8). The loop bench finds every
       crossing of Middlebrook's loop gain (``gorvik::figures::crossing``,
       tests figures-2.*, benches-2.1). It sees one crossing at every corner,
       62.4 to 71.8 degrees with the least at ff_85, and 58.0 degrees least
       on 40 samples there (row pm_mismatch, doc/schematic.md). The
       quarter-CC fault (``gorvik:fault:cc_quarter``) needs the extracted
       block, which is not built yet.
   * - R1-4
     - With CC1 returned to SX, which is referred to VSS, G is held against VSS
       above the dominant pole. PSRR then falls to about (CC2/CC1) GBW/f, which
       for a 10 MHz GBW at 100 kHz is 46 dB with CC1 = CC2/2 and 40 dB with CC1
       = CC2. Under the thesis's current split no value of CC1 meets both PSRR
       and PM.
     - high
     - CC1 returns to F1, the source of the pMOS cascode, which follows VDD.
       The matrix has a VDD column.
     - cells/busdrv.spice returns CC1 to F1. Test model-6.5 moves CC1 to SX
       in the full model at tt_27, and PSRR from VDD at 100 kHz falls from
       81.4 to 49.5 dB. ``gorvik predict`` holds the model's PSRR to ngspice
       within 3 dB (81.4 against 80.4 dB). The psrr bench gives 78.4 to
       82.2 dB at the eleven corners and 77.0 dB least on 40 samples at
       ss_85. On an edited copy of the schematic at tt_27, CC1 returned to
       SX gives 49.7 dB at 100 kHz and 29.6 dB at 1 MHz, against 80.4 and
       57.9 dB on F1 (doc/psrr.md).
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
     - The table of gds/ID and gms/ID against VDS at six inversion levels is
       built for every corner, length and finger width
       (``devices/sky130_acm.tcl``). The tests acmcheck-3.* hold VDSsat at A =
       10 of every device at tt to a drain sweep within 15 %, with the pfet at
       if = 1 as listed misses. ``gorvik cascode`` keeps the design A (1000)
       apart from the check A (20) and reads gms/gds and the VDS margin from
       the table. The cells-3 tests run each generator cell, whose driven
       device stands for M9 or M3 at the mirrors' density, at tt_27, ss_m20
       and ff_85, and hold its VDS within 15 % of the prediction (within 3.8 %),
       its gms/gds to at least 20 (119 to 163) and the table's gms/gds at that
       VDS within 10 %
       (doc/cascode.md). ``gorvik size`` reads each device's gds at its own
       VDS from the table for the gain of every corner (86.0 dB least, at
       sf_85) and checks the stacks under MI and MN as C-2 asks. ``gorvik
       predict`` holds the model's gds of 24 devices to ngspice's operating
       point at tt_27 within 20 % (-18.4 to +2.6 %, see E-7). Test
       predict-1.3 puts gds = ID/10 V in place of the table and fails the gds
       rows of M5, M6, M9 and M10. The DC gain alone would not catch it
       (87.5 against 89.6 dB). The gain at ff_85 and fs_85 after extraction
       (``busdrv:spec:gain*``) is not built yet.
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
       process a corner. CI prints its wall time as ``stage extract`` (20.0 s
       for all eleven corners with the capacitance step and six gds levels,
       in a .ci/run on a clean clone). ``gorvik
       predict`` runs its operating point, AC runs and the 20 drain sweeps in
       one ngspice process (33 s wall time for the whole check at tt_27).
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
     - benches/classab.sp puts vinj in series from SO to SI and iinj into
       SI and names no inner node, so it runs on the extracted netlist as it
       is. It runs on the schematic now. The extracted block and the port
       list of busdrv's LVS (``busdrv:lvs:busdrv``) wait for the layout.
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
     - The six rows run 40 samples each at the corner where the eleven
       corners meet the row least, with the reason in ``signoff/busdrv.toml``
       (doc/schematic.md). On the schematic of the sense filter gain (87.55
       dB least, sf_85), GBW (11.04 MHz, ss_85), phase margin (56.18
       degrees, ff_85), supply current (118.2 uA, ss_m20) and PSRR from VDD
       (76.57 dB, ss_85) hold every sample. Settling misses on 18 of 40
       samples at ss_85 on the falling edge (557.9 ns most, S-5). Every row
       stays pending under the locked rows until it runs after extraction.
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
       cell to the split relation's prediction (22.51 uA in ngspice against
       20.57 uA at tt_27 at 82.5 uA of output current, so MD carries 2.8 uA).
       ``gorvik size`` runs its
       class AB estimate at rest, full sink and full source at every corner,
       with G in it through CC1's return at X, and prints G's pole at full
       sink (10.8 MHz at tt_27). The classab bench steps the inverting
       amplifier's output from 0.15 V (full sink) to 1.65 V (full source).
       At tt_27 it reads 80.7 degrees at full sink, where MP idles, and the
       loop fails at the source end of the range instead (S-1).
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
       In ngspice at tt_27 the unsplit stacks of the first selector unit
       (L = 1 um) fed with 17.5 and 1.09 uA passed 1.05 uA, the relation gave
       1.09 uA, and (A2.7) read as the review read it gave 5.8 uA. With the
       0.5 um unit that busdrv now uses, stacks fed with 35 and 2.19 uA pass
       1.96 uA against 2.19 and 11.7 uA. The 0.02 to 0.09 IQ of R1-1 at full source therefore
       does not describe the unsplit circuit, whose idle current stays at 0.54
       to 0.60 IQ at the swing rows' currents.
     - medium
     - The tool keeps (A2.7) as the thesis states it and adds the unsplit
       circuit's relation beside it. busdrv uses the split selector, sized
       from its own relation, as R1-1 asks.
     - Tests cells-6.1 to cells-6.3 hold the unsplit stacks to the unsplit
       relation within 10 % (cells-6.2 misses by 10.6 % and is listed), and
       cells-6.7 requires (A2.7) read with iN as M4's current to miss them by
       more than a factor of 2.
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
       (worst +3.8 %, nfet at ff_85, with the 3/2 um unit of busdrv's
       mirrors). The first version's figures are from a run that was not
       committed.
   * - C-2
     - The headroom check compared the X stack (M7 over M9) with VGS of MN,
       but X drives MI, and it looked at rest, while X is lowest at full sink
       (MI at its floor) and Y at full source. At ff 85 C with X at 0.48 V, M7
       drops to 70 to 80 mV at full sink, under its 0.12 V VDSsat.
     - medium
     - X's stack is checked under VGS of MI at full sink and Y's under VGS of
       MN at full source, at ff and fs 85 C. A failing node is raised through
       a narrower MI or MN.
     - ``gorvik size`` prints both stacks at ff_85 and fs_85 (X at full sink
       0.554 V against 0.404 V needed at ff_85) and narrows MI and MSI or MN
       and MSN where a stack is short. It checks M7 at full sink and M8 at
       full source at every corner besides, with full sink and source at the
       swing rows' 75 uA plus the inverting benches' 7.5 uA of feedback
       current. ``gorvik opcheck`` runs the schematic at all eleven corners at
       rest, full sink and full source (inverting, output at 0.15 and 1.65 V)
       and holds every signal-path device to VDS at least ngspice's vdsat and
       gms/gds at least 20. M7 at full sink and M8 at full source keep
       0.289 V or more at 85 C (0.302 V at ff_85 against a vdsat of
       0.096 V, gms/gds 145), and no held device leaves saturation
       (doc/sizing.md, "Operating point"). The swing and classab benches
       (``gorvik:bench:swing_low``, rows classab_pm and classab_gm) must still
       confirm it on the extracted block.
   * - C-3
     - Cascoded bias feeds have a zero-current state. With VCN at 0 V every
       nMOS cascode is off, no pMOS diode gets current, and VCN stays at 0 V.
     - high
     - VCN is rooted in IBIAS, or a start-up device is added.
     - IBIAS flows into MB0, the nfet generator's composite diode, which
       drives the VCN stack's lowest device and the self-cascoded sinks that
       feed the pfet generator. Each of these conducts at any VCN and VCP, so
       every branch draws from IBIAS (doc/sizing.md). ``gorvik startup``
       starts the follower at ss_m20 and ff_85 five ways: operating points
       from VCN = 0 and VCP = VDD and from line S at 0 V, 20 us transients
       from the same states, and a power-up with VDD rising in 1 us from
       every node at 0 V. Every start ends within 0.1 % of the plain
       operating point (MN 38.05 and 34.67 uA). The planted change
       ``tests/patches/feeds_on_vcn.patch`` roots the feeds in VCN, which
       recreates the zero-current state, and the three transient starts then
       end with MN under 0.42 uA and fail (tests opcheck-9.*). The two
       operating-point starts still find the biased state there, because
       Newton leaves the nodeset; that case stands in tests/misses
       (opcheck-9.3), so the transient starts are the check.
   * - C-5
     - VDDO was the source and well of MP alone, but MP is interdigitated with
       MD, whose source was on VDD, so the shared well would short VDD and
       VDDO in LVS.
     - medium
     - MD's source and well go to VDDO as well.
     - cells/busdrv.spice puts MP and MD with source and bulk on VDDO. Block
       LVS (``busdrv:lvs:busdrv``) checks it once the layout exists.
   * - F-1
     - With plain current mirrors feeding M3 and M4's gate line and the tail
       (about 2 MOhm each), PSRR from VDD at 100 kHz fell to 37 to 41 dB at
       every corner, and to 29 to 32 dB from M3 and M4's feed alone.
     - high
     - Each feed's output resistance and its share of PSRR is printed, and a
       feed is cascoded where that share, with the class AB loop closed, needs
       it (the class AB run found 79 to 83 dB with plain feeds).
     - ``gorvik size`` prints each feed (doc/sizing.md). The VDD-referred
       feeds are self-cascoded sinks of 56 MOhm (60 MOhm in ngspice, test
       size-9.11), whose share is 42 dB alone and 105 dB with the class AB
       loop's estimated 63.0 dB at 100 kHz. Test
       review-4.1 runs AC on VDD of the follower at tt_27 with the real
       selector: 80.4 dB at 100 kHz and 57.9 dB at 1 MHz. The model's VDD
       column carries every feed, the pfet ones as devices (see E-6), and
       ``gorvik predict`` gives 81.4 dB against ngspice's 80.4 dB. The psrr
       bench gives 78.4 to 82.2 dB at the eleven corners with the feeds as
       built, and the model lies within 3 dB of it at every corner. With
       line S held, PSRR at tt_27 falls to 50.2 dB, nearly all of it from
       the VBP feed, so the feeds rely on the class AB loop as planned
       (doc/psrr.md).
   * - F-2
     - At sf 85 C, M9 and M10 at 0.25 V left the gain at 77.8 dB, and longer
       channels barely helped.
     - high
     - The cascode bias levels are set with each corner's gds table.
     - ``gorvik size`` computes the gain at every corner from the table's gds
       at each device's VDS and raises the design A while the least gain is
       under its goal. With the mirrors at L = 2 um the least is 86.0 dB at
       sf_85 with M9 at 0.25 V (A = 1000). With L = 1 um units the same
       procedure reached only 76.4 dB there, and a larger A lowered it again
       by squeezing M7. Tests review-6.1 and review-6.2 open the follower's
       loop above DC and read 87.0 dB at 1 Hz at both sf_85 and ff_85. The
       loop bench reads 86.99 dB at sf_85 and 87.03 dB at ff_85, and 85.05
       dB least on 40 samples at sf_85.
   * - F-3
     - The feasibility run replaced the selector by a DC-only hold, so the
       selector's response to a common-mode disturbance of X and Y was
       unknown.
     - medium
     - The psrr bench runs on the block with its real selector, and the
       classab bench measures that loop.
     - cells/busdrv.spice carries the transistor-level split selector, and
       test review-4.1 runs PSRR at tt_27 with it (see F-1). The psrr bench
       runs with it at every corner. With 1 A into X and into Y together at
       tt_27, the selector lowers what reaches OUT by 54.5 dB at 100 kHz
       against line S held, and the selector's own supply carries 43 % of
       the PSRR that remains (doc/psrr.md).
   * - K-1
     - A selector that steers all of M9 and M10's bias closes a 67 to 131 MHz
       loop over X and Y, which oscillated at 28 to 37 MHz at every corner
       before any input.
     - high
     - The loop gets its own compensation (D-1's fix).
     - ``gorvik size``'s estimate without a network crosses at 43.8 MHz with
       23.1 degrees at tt_27 at rest, and the drawn lag-lead network (1.68 kOhm,
       21.6 pF) holds 55.3 degrees everywhere by the estimate. Test
       review-1.1 builds busdrv without RS and CS through the planted change
       ``tests/patches/classab_no_network.patch``, and in 3 us at tt_27 MN's
       current swings from -2.5 to 701 uA. With the network, test review-1.2
       finds MN settled to 0.05 nA about 36.3 uA one microsecond after a 10 mV
       input step. The classab bench measures the loop with the network at
       every corner. It holds at rest and up to 1.15 V, but not from 1.35 V
       up (S-1).
   * - K-2
     - With a 13 % share beside a standing current, the standing current's
       error reached IQ about 8 times magnified (IQ 21 to 49 uA over corners).
     - high
     - No share is used (D-1).
     - The selector steers the whole of S. ``gorvik size`` prints IQ's
       spread from the kit's VT matching constants (11.9 % one sigma, most
       from the selector's stacks). In ``signoff run`` the op bench gives a
       supply current of 97.8 to 102.5 uA over the eleven corners on the
       schematic (row iq), and the row iq_mismatch gives 91.9 to 114.2 uA on
       40 samples at ss_m20, the highest corner, against the limit of
       120 uA; MN's current there has a sigma of 9.0 %. Both rows stay
       pending (``busdrv:spec:iq``, ``busdrv:spec:iq_mismatch``) until they
       are run after extraction.
   * - K-3
     - A standing current at or above the diode's current gives a second
       operating point with no output current.
     - high
     - The start-up check covers the class AB loop too.
     - busdrv has no standing current at S, so MS carries the selector's
       whole current. ``gorvik startup`` (see C-3) also starts the follower
       from line S at 0 V, as an operating point and as a 20 us transient,
       at ss_m20 and ff_85, and MN and MP end within 0.1 % of the plain
       operating point. A power-up cannot see a second state that needs a
       mismatch to appear; D-1's least output-current row judges that on
       samples.
   * - K-4
     - A voltage injection alone at SO and SI shows a false second crossing at
       55 to 78 MHz.
     - medium
     - The classab bench uses Middlebrook's two injections and prints the
       gain margin.
     - Test review-5.4 probes busdrv at tt_27 at rest with both injections:
       from 30 to 300 MHz the voltage injection alone rises to +10.0 dB, a
       false second crossing, while the loop gain stays at -5.0 dB or less.
       Tests review-5.1 to review-5.3 hold the loop to the sizing's estimate:
       a crossover of 10.6 MHz against 17.5 MHz (within a factor of 1.8), a
       margin of 67.4 degrees against 73.2 (within 10 degrees) and 58.8 dB of
       loop gain at 100 kHz against 63.0 dB (within 5 dB). The classab bench
       forms the loop gain from both injections at every corner and level
       (``gorvik::figures::middlebrook``, tests figures-1.*, benches-5.*).
   * - D-1
     - With a 13 % share, IQ is the difference of the diode's current and the
       standing current, and the tail's mismatch moved it from 29 to 70 uA at
       sf 85 C and from 0.1 to 53 uA at fs -20 C on 40 samples.
     - high
     - The selector steers the whole of S and the class AB loop gets a
       lag-lead network at SO.
     - Built as described in doc/sizing.md. The project row
       iq_least_mismatch runs the op bench on 40 samples at ff_85, where IQ
       is least, and holds the lesser of MN's and MP's current at rest to at
       least 17.5 uA, half the design's IQ, so that a sample with no output
       current fails. On the schematic the samples give 29.5 to 39.7 uA
       (``signoff run``, SIGNOFF OPEN). The row stays pending
       (``busdrv:spec:iq_least_mismatch``) until it is run after extraction.
   * - D-2
     - The selector's diode node took 9 to 28 degrees at the class AB
       crossovers, so a model with S alone predicts too much margin.
     - medium
     - The model carries the selector's diode node.
     - In busdrv the selector's stacks drain straight into line S, so the
       selector's diode nodes are its pfet diodes SM3 and SM4. ``gorvik
       size``'s estimate carries both as poles (176 MHz at tt_27 at rest)
       and places the crossover under them. The full model carries them as
       DN and DP (doc/model.md), and ``gorvik predict`` holds its class AB
       crossover within 13 % and its margin within 8.1 degrees of
       Middlebrook's probe at tt_27 at rest, full sink and full source. See
       E-5 for the margin at full source.
   * - D-3
     - A rule keeping G's pole above the class AB crossover would need MD at
       2.3 to 5 uA at full sink and push the supply to 116 to 126 uA.
     - medium
     - MD is sized from the loop's predicted margin with G in it.
     - The estimate carries G through CC1's return at X at each state. MD
       stays at one finger (4.5 uA at rest by the sizing, 2.8 uA at full sink
       in the selector cell), and the estimate holds its margin with it. At
       tt_27 the classab bench reads 80.7 degrees at full sink (0.15 V),
       where MD carries least.
   * - D-4
     - MP and MD do not mirror at a fixed ratio, so the VDDO current read
       0.305 of IQ where MP alone had 0.298, a pass for a failing device.
     - medium
     - MI's source gets its own port VSSI, and MP's current is I(VDDO) -
       I(VSSI).
     - cells/busdrv.spice and the port list in ``signoff/busdrv.toml`` carry
       VSSI. Test review-3.1 reads the follower at rest at tt_27, where the
       load carries no current: I(VDDO) - I(VSSI) is 36.30 uA against MN's
       36.30 uA, while I(VDDO) alone reads 40.90 uA. The settle bench reads
       MP the same way on each edge. The swing bench that reads it at full
       sink and source (``gorvik:bench:imin_ratio``) is not built yet.
   * - E-3
     - GBW taken as gm1/(2 pi CC2) puts CC2 twice too large. An open-loop AC
       run of a sizing with CC2 = 1.04 pF gave a unity-gain frequency of
       8.8 MHz at tt_27 and 6.9 MHz at ss_85, under the 10 MHz limit, where
       that form gave 15 and 13 MHz. Above a few kHz the Y side alone carries
       the signal (as F-1 notes), so only half of gm1 reaches it.
     - high
     - The sizing takes GBW = (gm1/2)/(2 pi CC2) at the slowest corner.
     - Test size-9.9 opens the loop of the committed sizing (CC2 = 0.415 pF)
       at tt_27 and holds the unity-gain frequency within 30 % of the Y-side
       GBW (18.7 MHz against 15.2 MHz). One-off runs at ss_85 and ff_85 gave
       14.3 and 20.7 MHz. (A3.13) of the thesis, GBW = 2 gmI/CC2, makes the
       same mistake. Test model-6.2 holds gmI/(2 pi CC2) = 15.2 MHz within
       20 % of the full model's 17.1 MHz and the printed form outside it.
       The loop bench gives 13.88 to 23.54 MHz over the corners and 12.55
       MHz least on 40 samples at ss_85.
   * - S-4
     - The sizing predicted IQ as sense x diode x unit current, 32 uA, and the
       schematic gave 34.7 to 38.1 uA over the corners (8 to 19 % high).
     - low
     - The prediction carries the VDS difference between MS and M9 and the
       selector's own error at rest.
     - ``gorvik::size::quiescent`` carries MS against M9 along their shared
       gate from VDS9 to VGS, the selector's diodes and stacks at their own
       VDS, and MN against MSN at their VDS, each from the ACM table
       (studies/iq/README.md). ``gorvik opcheck`` holds MN's current at rest
       to it within 5 % at all eleven corners, and it lies within 0.5 %
       (34.67 to 38.05 uA against 34.70 to 38.15 uA). The two attempts and
       the network that the new IQ redrew stand in doc/attempts.md. The
       idle-current row of the prediction check needs the swing bench and is
       not built yet (``gorvik:size:predict``).
   * - E-4
     - ngspice's pole-zero analysis cannot serve the plan's pole rows. On
       busdrv's open loop it returns no usable pole (studies/pz/README.md).
     - medium
     - The first pole is read as the -3 dB point of the open-loop .ac, and
       the poles above it by a second-order fit of the .ac from a quarter to
       four times the GBW.
     - ``gorvik predict`` (doc/model.md, "Measured side"). The fit applied to
       the model's own response reads its SY pair at 69.6 MHz where the
       eigenvalue lies at 52.4 MHz, so the second-pole row compares two
       methods about 30 % apart. Tests model-3.3 and model-3.4 hold the fit
       to two known poles given in both orders.
   * - E-5
     - The sizing's class AB estimate keeps at least 55.3 degrees at every
       corner and state, but at full source at tt_27 Middlebrook's probe
       reads 17.6 degrees at a 33.5 MHz crossover. The full model agrees
       (18.0 degrees at 38.5 MHz).
     - high
     - The class AB network is chosen from the classab bench over the eleven
       corners and given by the targets (spec/busdrv.tcl, classab network).
       The estimate, now in lib/gorvik/classab.tcl, only prints its margins.
     - ``gorvik predict``'s rows classab_pm at source (doc/model.md).
       ``gorvik classab`` runs the full model with the probe at rest and at
       all 16 levels, from the sizing's operating point at each level, and
       tests/classab.test holds it against the classab bench at tt_27
       (crossover within 30 %, margin within 10 degrees). Every state holds
       but 1.65 V, where the crossover lies 34 % high with MP out of
       saturation (a listed miss). The sizing's first estimate, which leaves
       out the path through G, MP, OUT and CC2, misses at rest (review-5.2,
       review-5.3, listed misses) and no longer chooses the network
       (doc/classab.md).
   * - E-6
     - A model that takes every bias feed as its output resistance alone puts
       VCN's supply sensitivity 100 times low (5.5e-5 against 6.5e-3 V/V in
       ngspice) and PSRR from VDD at 100 kHz at 84.4 dB against 80.4, because
       the gates of the pfet feeds MS1A and MS2A follow VDD only to 1.4e-3.
     - medium
     - The generators and the pfet feeds are devices of the model. The nfet
       feeds, whose gates sit on IBIAS, stay as output resistances.
     - ``gorvik predict``'s PSRR row, 81.4 against 80.4 dB. The figures of
       the resistance-only model come from one-off runs while the model was
       built and are not repeated by a test.
   * - E-7
     - The first run of ``gorvik predict`` read the gds of M3 and M4 22.3 %
       under the model (2.57 against 1.99 uS). The table's interpolation
       between levels 3 and 10 divided the levels as integers (10/3 gave 3),
       which weighted the level-10 row too much at every level between
       them, and the pfet mirror units sit at level 5.1, where gds/ID at
       0.25 to 0.3 V falls 1.6 to 2.1 times over that gap.
     - medium
     - Both interpolations (``gorvik::cascode::tabulated`` and
       ``gorvik::size::between``) divide as reals, and the table holds a row
       at level 5 as well. The sizes and netlists did not move.
     - Tests cascode-8.6 and cascode-8.7 interpolate between integer levels
       3 and 10. ``gorvik predict`` now reads M3 and M4 at -10.0 %.
   * - S-1
     - With Middlebrook's probe between SO and SI in the inverting amplifier,
       the class AB loop at tt_27 has 7, -8 and -15 degrees at outputs of
       1.35, 1.45 and 1.55 V, crossing at 36 to 41 MHz, while rest and both
       ends of the range hold. The sizing's estimate, which checked rest,
       full sink and full source, printed 56.2 degrees least.
     - high
     - The peak runs from line S through M9, X, MI and G, through MP to OUT,
       back through CC2 into SY and Y, and through MSN's gate into the
       selector (studies/classab, doc/classab.md). The sense gates are fed
       from X and Y through a filter (S-5), CC2 goes to three units and the
       network to 1.21 kOhm and 97.2 pF.
     - The classab bench at every corner on the sized schematic: 56.59
       degrees least (ss_m20) and 6.08 dB least (ff_m20) over rest and the
       16 levels, against -36.7 degrees and -3.12 dB before (doc/classab.md, from
       ``signoff run --only spec`` on commit 24029b0's files). Rows
       classab_pm and classab_gm hold on the schematic. On 40 samples the
       new rows classab_pm_mismatch (52.59 degrees least at ss_m20) and
       classab_gm_mismatch (4.58 dB at ff_m20) miss and stand pending, with
       the attempts in doc/attempts.md.
   * - S-2
     - The settle bench's rising 1 V step (0.4 to 1.4 V) never settles at
       -20 C and 27 C and rings at about 38 MHz. At 85 C it takes 452 to
       520 ns, and falling steps take 210 to 257 ns.
     - high
     - Mended with S-1, since the rising edge ended where the class AB loop
       had no margin.
     - The settle bench at every corner on the sized schematic: the rising
       edge takes 251.7 to 411.9 ns and the falling edge 316.3 to 489.7 ns
       (ss_85), so row settle holds (doc/classab.md). Row settle_mismatch,
       now at ss_85, misses on the falling edge on 18 of 40 samples (557.9
       ns most) and stands pending (S-5, doc/attempts.md).
   * - S-3
     - A 10 mV follower step overshoots 17 to 24 % while the main loop has
       67 to 69 degrees of phase margin. The class AB loop crosses at 9 to
       11 MHz at rest, under the main loop's 16 to 20 MHz.
     - medium
     - The settle bench prints the overshoot at every corner. With the sense
       filter the class AB loop crosses at 3.8 to 6.1 MHz and no longer
       passes the main loop's swing, and the overshoot follows the main
       loop's own phase margin (doc/classab.md).
     - The settle bench reads 4.60 to 6.34 % at the nine corners where the
       main loop has 68 to 74 degrees, and 12.96 and 14.57 % at ff_m20 and
       ff_85 (64.1 and 60.3 degrees), against 17.3 to 26.2 % before (stretch
       row overshoot).
   * - S-5
     - The change of S-1 adds a filter at the sense gates: MSN's gate fed
       from Y and MSI's from X through 20 kOhm of xhigh_po, with one mim unit
       from each gate to VSS. The case it could break is the large-signal
       edge at the slowest corner: the selector sees MP and MN through the
       filter, and line S and CS wind up while MP is cut off on a falling
       edge. It could also break the power-up, the IQ at rest and the
       main loop, which leaned on the class AB loop in the mid band.
     - high
     - Worked through at ss_85 first, where RS and CS sit at their high
       corner: the falling edge settles in 489.7 ns nominally, with a tail
       that follows IQ back at a time constant near RS CS after MP and MN
       overshoot together. CC2 at three units restores the main loop's
       margin. The filter carries no DC current, so IQ and the operating
       points do not move.
     - The settle bench at ss_85 (489.7 ns) and on 40 samples there (18
       over 500 ns, 557.9 ns most, row settle_mismatch pending, attempts in
       doc/attempts.md). IQ: the op bench 99.9 to 104.5 uA over the corners
       and ``gorvik opcheck`` at every corner. The power-up at ss_m20 and
       ff_85 is ``make startup``'s. The main loop: the loop bench, 60.29 degrees
       and 9.10 dB least.
   * - E-8
     - The main loop's gain margin is only 4.4 to 5.5 dB at every corner.
       Its loop gain flattens at about -2 dB from 25 to 40 MHz while the
       phase falls through -180 degrees near 50 MHz (tt_27). The full model
       gives 9.55 dB at tt_27.
     - medium
     - Mended by the sense filter (S-5). The binding project rows loop_gm
       (loop.gm_db, at least 6 dB at every corner) and loop_gm_mismatch (40
       samples at ff_m20) hold it. A voltage-injection probe had shown the
       margin with the class AB loop opened only slightly higher, and the
       filter, which keeps the main loop's swing out of the selector, took it
       from 4.8 to 9.3 dB at tt_27 with the network of the review's trial
       (studies/classab, design1.trials).
     - The loop bench at every corner (doc/schematic.md); .ci/run on a
       clean clone of 4fd4924 read 4.41 dB at ff_m20 to 5.52 dB at sf_85,
       and make test on the commit that adds loop_gm_mismatch read 3.18 to
       5.59 dB on its 40 samples at ff_m20. On the sized schematic of the
       filter the loop bench reads 9.10 dB least (ff_m20) and the 40 samples
       8.16 dB least. Both rows hold on the schematic and stay pending only
       for the extracted block. The full model's optimism (16.49 against
       10.08 dB at tt_27 on commit 526ed2a) was its charges: with ngspice's
       own charge matrices in place of its reciprocal capacitances the model
       read 10.04 dB, and the folded cascodes M5 to M8 carry most of it, a
       delay from source to drain that reciprocal capacitances cannot hold
       (studies/mainloop). The ACM's own charge matrix (commit b2a7ea4)
       carried the delay but read 12.17 dB, because the kit's C-V model
       holds about twice the ACM's charge in moderate inversion. The model
       now takes the kit's charge matrix from the table's charge step and
       reads the loop from INN as the bench does: 9.97 dB at tt_27.
       ``gorvik predict``'s row loop_gm holds it to a Middlebrook copy of the
       loop bench (10.077 dB) within 2 dB, and its rows cgs and cds hold the
       model's charges of the 20 held devices to ngspice's within 3.3 %.
       Test predict-3.7 ignores the matrix by a patch and fails the row.
       The sizing's report prints the model's gain margin at every corner.
       At the four crossings of the passives' range (studies/crossings) the
       loop bench reads 8.69 dB least, at ss devices with low passives at
       -20 C.
   * - L-3
     - A gain margin is read between AC points. A test loop with a true
       margin of 5.0 dB (an integrator through 0 dB at 18 MHz and a pole
       pair at 80 MHz with Q = 2.5) read 5.2 to 6.3 dB at 10 points a
       decade, depending on the sweep's start, so a sparse sweep can pass a
       loop under 6 dB.
     - high
     - The reader interpolates log magnitude linearly in log frequency at
       the phase's crossing of -180 degrees, and the density is never cut to
       save time. The loop and classab benches and ``gorvik predict`` sweep
       at 40 points a decade.
     - Tests figures-2.17 and figures-2.18 feed ``gorvik::figures::crossing``
       that loop at 40 points a decade from 1 Hz (the loop bench) and from
       10 kHz (the classab bench), each from ten starts across one step, and
       hold the margin within 0.2 dB of 4.998 dB. The same loop read 5.03 to
       5.09 dB at 40 points, 5.07 to 5.35 dB at 20 and 5.11 to 6.26 dB at 10
       in a one-off run during this change.
   * - E-9
     - The plan's slewing budget, (I0/2)/CC2, gives 9.63 V/us, and the
       settle bench reads 15.37 V/us rising and 14.86 V/us falling at
       tt_27. The class AB control takes part in slewing. It lifts line S
       by up to 24 mV while MN turns off, and M10 adds 3.05 uA to CC2's
       current.
     - low
     - The hand figure stays a lower bound of the slew rate, and the settle
       bench prints the slew rate of each edge.
     - Test schematic-2.1 holds the settle bench to (I0/2)/CC2 within 30 %
       and is a listed miss. Test schematic-2.2 holds it to CC2's own
       current in the same run within 10 %. With line S held the edge
       slews at 10.63 V/us (studies/slew).
   * - E-10
     - The design's supply rejection rests on a cancellation. A ripple on
       VDDO alone reaches OUT at 49.8 dB at 100 kHz and the folding sources'
       rail alone at 49.9 dB in opposite phase, and together they give
       93.1 dB. Every bench joins VDDO to VDD, so none sees a ripple between
       them.
     - medium
     - None in the block. VDDO must be joined to VDD where the ripple is
       the same on both, and the hand-over views must say so.
     - The path split of doc/psrr.md at tt_27 on the schematic. No bench
       drives VDDO alone.
   * - E-11
     - The specification pairs slow devices with high passives and fast
       devices with low ones. At the other pairing, ss devices with low
       resistors and capacitors at -20 C, the class AB loop's gain margin
       is 5.996 dB, under the 6 dB of classab_gm. Low passives shrink RS CS
       and the filter's time constant, as ff_m20's own low passives do
       (6.08 dB there).
     - medium
     - Not mended. The gain margin is bounded at -20 C by the filter's and
       the selector's poles (doc/attempts.md), and a compensation that
       widens it without a larger CS is the open step.
     - studies/crossings, run once outside CI on the schematic of commit
       24029b0 (the loop, classab and settle benches at the four crossings;
       every other figure holds). signoff/pending keeps
       gorvik:study:crossings with this figure.
   * - E-12
     - The extracted mim_unit carries wiring capacitance beside the device
       (doc/mim_check.md). With it in place of every schematic capacitor,
       CS included, the falling 1 V settle edge at ss_85 misses 500 ns.
     - high
     - Not mended.
     - signoff/pending, busdrv:spec:settle.
   * - L-4
     - signoff matches a pending row's item as a pattern over whole item
       names, and ``*`` matches a slash too. The rows busdrv:spec:gain*,
       gbw*, pm* and psrr_vdd_100k* covered gain/schematic and the other
       schematic items, which passed. A change that dropped the schematic's
       gain under 80 dB would have been reported open, with exit 0, and CI
       would have passed.
     - high
     - signoff/pending names the exact items that fail, each with its reason
       and best figure. A wildcard stays only where every item it covers
       fails, such as a row for a cell or fault not built yet. The locked
       list keeps its wildcards.
     - ``gorvik pending`` reads build/signoff/busdrv/report.json and
       signoff/pending and names every row that covers a passing item. Test
       pending-5.1 runs it on the report of the signoff run in ``make
       test``, which runs the suite after signoff. Against the report of
       ``make test`` on 9194eea the old rows covered eight passing items
       (gain/schematic, gain_mismatch/schematic and their gbw, pm and
       psrr_vdd_100k twins). Tests pending-1.1 to pending-4.9 hold the
       check to its cases in tests/cases/pending.
