Design review
=============

fbdac4 is a 4-bit unary current-steering feedback DAC on IHP SG13G2 3.3 V
devices. temper is the Python tool that characterises the kit's devices, sizes
the unit cell by the procedure (``temper size``), and writes, draws and checks
its unit-source array. The table below holds the faults found in the one
design-review round that was held on the design before any part was built (R1
to R10 and one near-miss). Three further cases (S1 to S3) come from a second
reading of the design, made without simulation, R11 to R15 from a review of
the block plan that ran short ngspice decks of the unit cell, G1 to G5 from a
review of the generator plan that ran operating points, AC sweeps and
transients of the block's schematic, and V1 to V4 from a review of a series
split of the unit source, which was withdrawn before it was built.
Figures credited to arithmetic come from the kit's model cards or from the
procedure paper's equations, and the rest come from short ngspice runs of the
kit's models. Equation numbers are those of *Mismatch and Dynamic Modeling of
Current Sources in Current-Steering CMOS D/A Converters: An Extended Design
Procedure*.

Each row gives the failing case, its severity, the fix adopted or the reason
for none, and the test or run that covers it. Where the covering part is
not built yet, the row says open and names that part. The array is built from
the procedure's sizing, a CS of W 1.57 µm as two halves of 0.785 µm and
L 21.175 µm with switches of W 1 µm and L 0.5 µm (*Design procedure of the
current cell*, doc/procedure.md). Runs named without a commit below were made on
commit d7fc7f1 (2026-12-23), except the figures of the sat bench and of the
halved_cs_sat fault, which come from ``signoff run signoff/fbdac4.toml`` on
commit 7a5bd3b (2026-12-23, *The sat bench*, doc/sat-bench.md).

.. list-table:: Findings and their coverage
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1. A current source of two series segments is in triode at its
       source end.
     - With the CS split into two series segments of at most 10 µm, the
       source-side segment sees a few tens of millivolts of \|V_DS\| against
       \|vdss\| of about 0.2 V (arithmetic from the kit's model cards, tt,
       200 nA). The sat row then reads about −160 mV in every sample, and the
       halved-CS fault has no passing row to turn into a failing one.
     - High
     - The CS is one sg13_hv_pmos of the full length, drawn as two parallel
       halves. PSP103 has no length bins, and the CS half (W 0.785 µm,
       L 21.175 µm, 100 nA) reads vdss of 0.25 to 0.30 V at tt and the cold
       corners and 0.36 V at ss_hot and fs_hot (``make characterise``,
       doc/characterisation.md). The datasheet will state a length beyond the
       fitted range as a modelling assumption.
     - Signoff LVS of fbdac4_array, in which every unit and the master are two
       sg13_hv_pmos halves of W 0.785 µm and L 21.175 µm, and the device counts
       in tests/test_netlist.py. ``temper check-layout`` traces every drawn half
       from VDD to its labelled drain, so a segment in series would fail it.
       The sat bench judges every CS half of the block on its own margin,
       with no segment rule, and reads the CS at 78.3 mV or more at the
       five corners on the schematic (*The sat bench*, Figures on the
       schematic).
   * - R2. A 20 µm cap on the length leaves σ/I too close to 0.6 % at the
       cold corners.
     - K' rises 1.37 to 1.41 times from tt to the cold corners, so σ/I at the
       cold corners is about 17 % above tt (``temper characterise`` on commit
       61a07f0, and signoff's mc bench on the array at the provisional sizing).
       At the procedure's sizing it is 12 % (doc/fbdac4_array.md). The
       review's own estimate was 1.5 times and 25 %. With the row's ratio
       (unit 8 over the mean of 14, times 1.035) and the 11 % spread of a
       40-sample σ, a 2 × 10 µm source sits near the limit at ff_cold and
       sf_cold.
     - High
     - With R1 the length is no longer capped. The procedure sizes at the
       worst of the five corners, with a σ/I target that leaves room for the
       40-sample spread and is stated in the sizing report.
     - ``temper size`` takes the CS area from (1) at the corner of largest
       σ/I (ff_cold, 0.4897 % against its target of 0.4900 %). The target is
       0.6 %/1.0351/1.1829, where 1.1829 is the allowance for the spread of a
       40-sample σ, and the size report states it. The mc bench measures
       sigma_i on the extracted fbdac4_array at all five corners with 40
       samples each, judged by ``signoff run signoff/fbdac4.toml``, and reads
       0.4833 % at ff_cold, the worst. ``make compare-sigma`` (a CI stage after
       signoff) holds the model's σ/I at every corner within three standard
       errors of a 40-sample σ (33.97 %) and reads errors of −2.8 to −6.6 %.
   * - R3. The Pelgrom fit as first written doubles A².
     - Relation (1) is the variance of one source written with pair constants,
       so fitting σ²(ΔI/I)·2WL of pair differences returns twice A². A_VT comes
       out at 9.0 instead of 6.4 mV·µm and a 2 × 10 µm source is predicted at
       0.64 % instead of 0.45 %, and the absolute 3 nm variation of W and L per
       device gives a 1/W² term that (1) cannot hold.
     - High
     - The fit is σ²_pair(ΔI/I)·WL = A_β² + 4A_VT²/V_OD², with
       (σ_W/W)² + (σ_L/L)² modelled as separate terms fitted per width. A
       second estimate of A_VT from σ(ΔV_GS) of the pairs must agree within a
       tolerance that catches a factor of √2.
     - ``temper characterise`` on commit 61a07f0 fits pair constants with the
       W and L terms apart (pmos A_VT 6.59 mV·µm against 6.36 from the card)
       and its ΔV_GS check reads a ratio of 0.97. tests/test_pelgrom.py shows
       the check refusing a value √2 too large or too small.
   * - R4. The INL-yield comparison cannot pass on a correct relation.
     - The bound of (3) was set from the sized σ while the DACs were drawn from
       the ngspice errors. A 2 % difference in σ moves the yield at 0.9 by
       0.0068, more than the 3-sigma binomial tolerance of 20 000 draws
       (±0.0064), and errors taken against the nominal unit also carry the
       master error of each sample.
     - High
     - Element errors are taken against the mean of the sample they belong
       to, and the bound is set from the σ of the pool that is drawn from.
       Predicting σ is left to predict_sigma, and the inv_norm_yield patch
       still lands at 0.80 and 0.98.
     - ``make compare-inl`` (``temper compare-inl``, a CI stage) draws 40
       ngspice Monte Carlo samples of the array schematic at tt, pools the
       600 errors against their own sample's mean and sets the bound of (3)
       from the pool's σ. Its 20 000 Gaussian and resampled DACs land within
       three binomial sigmas at Y = 0.9 and 0.99 (doc/static-model.md).
       The inv_norm_yield fault of signoff/fbdac4.toml plants inv_norm(Y),
       which gives 0.80 and 0.98 and fails the comparison.
       tests/test_inl_compare.py holds the judge just either side of its
       tolerance.
   * - R5. The saturation-yield comparison favours the planted square.
     - Stressing one side only (vout up, or VSWON forced) lets two of the four
       bounds fail, so ngspice counts about p². At p = 0.8 ngspice gives 0.64,
       yield_SW⁴ gives 0.41 and the planted square 0.64. The 15 cells of a
       sample share the bias, so 600 cells are not 600 trials, and near 0.9 a
       square moves the prediction by only 0.05.
     - High
     - Both bounds are narrowed together (vout above 2.3 V, supply lowered,
       VSWON forced to the midpoint (14) of the narrowed window) at points
       where the predicted yield is 0.3 to 0.6. A cell counts as good only if
       SW, SWB and CS pass at codes 0 and 15, and the tolerance comes from
       resampling the 40 samples.
     - ``make compare-sat`` (``temper compare-sat``, a CI stage) runs the
       switched array schematic at three stress points (VDD 3.0, 2.9 and
       2.8 V, the output raised until the yield of a cell is predicted at
       0.35, 0.42 and 0.49, VSWON forced to the midpoint), 40 samples each,
       and counts a cell good only when SW, SWB and CS pass at codes 0 and 15.
       The two bounds of one switch share its threshold, so the comparison
       judges a correlated extension of (22), the bivariate normal yield of
       each switch's two bounds. It predicts 0.348, 0.419 and 0.487 and
       measures 0.330, 0.402 and 0.448, within a tolerance of three resampling
       sigmas plus 0.03, and prints (22) beside them, 0.055 to 0.067 above the
       measurement. The yield_sw_square fault of signoff/fbdac4.toml fails it
       (doc/static-model.md). The procedure does not size on (22). It takes S
       from the union bound over the 2 400 bounds of the sat row (R6), which
       holds whatever their correlation.
   * - R6. The saturation margin is sized for one cell, but the row judges
       2 400 bounds.
     - S = inv_norm(yield_SW) at Y = 0.99 is 2.81, which is 0.25 % failure per
       bound. The row judges 40 samples × 15 cells × 4 bounds = 2 400 bounds
       at each corner, so about 6 failures are expected and the row passes
       with a probability of 0.24 %.
     - High
     - For sizing, S is taken from the count the row judges,
       S = inv_norm(1 − 0.05/2400) ≈ 4.1, and each bound is narrowed by the
       row's 50 mV as well. Relation (22) is kept for the yield model and its
       comparison.
     - ``temper size`` sizes the window with S = inv_norm(1 − 0.05/2400) =
       4.098 for the simple cell (4.149 for the 3 000 bounds of the cascoded
       cell), the row's 50 mV at each device's source, and the VSWON
       generator's spread and systematic error of spec/fbdac4.toml. At the
       procedure's sizing 0.3 mV is left at ss_hot, the narrowest corner.
       tests/test_procedure.py holds the window just open and just closed at
       the generator's budget, and tests/test_windows.py holds the count. The
       sat bench judges the row on the block's schematic, every conducting
       device of each of the 40 samples at both outputs, and misses it at fs_hot (47.2 mV, one switch of one
       sample of 40, doc/sat-bench.md), because the VSWON generator misses
       its budget there.
   * - R7. The settling target was 1 % of the step, but the row asks for 1 %
       of a unit.
     - On the 0→15 and 15→0 events, 1 % of a unit is 1/1500 of the step. At
       the skew that is optimal for M = 1 %, the 0→15 event settles in 97 to
       133 ns against 76 ns at γ_X = 0 (arithmetic from (27)), so the
       prediction is four times optimistic there and a full-scale crossing
       bench reads a speedup of 0.68.
     - High
     - An n-unit event settles to M = 0.01/n of its step, and one skew, chosen
       for the worst event, serves all 32 events. The crossing bench uses a
       single-unit event and predict compares all 32.
     - temper/dynamic/cell.py sets M = 0.01/n for every event, and the
       common γ_X is the one that minimises the worst of the 32 events
       (``temper dynamic``, doc/dynamic-model.md). ``temper transient`` and
       ``temper compare-dynamic`` judge every event against 0.01·I_u
       whatever its size. ``temper compare-dynamic`` (a CI stage) holds the
       7→8 event at M = 1 % and the 0→15 event at M = 1/1500 against
       ngspice at tt and ss_hot (``make crossing``, commit 34c50a2): the
       zero settings lie within 1.3 % and the least times near the optimum
       within 3.6 % of the predictions. It also shows that the full-scale
       optimum is narrower than 0.1 ns of skew, so at the tool's own skew
       the 0→15 event settles in 52 to 54 ns against 19 to 20 ns predicted
       (listed misses). Those figures are of the provisional sizing. At the
       procedure's sizing ``make crossing`` puts the 0→15 event at its
       predicted optimum skew at 38 ns (tt) and 46 ns (ss_hot) against 15 ns
       predicted, also listed misses (doc/procedure.md, section Misses). The
       settle and crossing rows are open: block and its benches.
   * - R8. A ``[[rebuilt]]`` check either cannot fail or always fails.
     - ``temper netlist`` wrote cells/\*.spice in place and CI rebuilt them
       before sign-off, so each committed file was compared with itself. The
       views were written after sign-off, so their built copies did not exist
       when signoff looked for them.
     - High
     - Every generator writes under build/, and CI builds the views before
       ``signoff run``. Each ``[[rebuilt]]`` pairs a committed path with its
       build/ copy, and only ``make promote`` copies built views over the
       committed ones.
     - ``[[rebuilt]]`` in signoff/fbdac4.toml, which pairs cells/\*.spice with
       build/cells/\*.spice, and ``make promote``. The pairs for the symbol
       and the LEF are open: hand-over views.
   * - R9. Wildcard rows in the pending list hide regressions.
     - ``fbdac4:drc:*`` stays on the list after fbdac4_array is clean, so a new
       DRC error in the array passes CI as open.
     - Medium
     - As soon as one item of a check passes, the project's row is narrowed to
       the items still open, and the locked list is narrowed at each review.
     - signoff/pending and signoff's own narrowing rule.
   * - R10. The driver's pull-down to VSWON has little gate drive.
     - The claim was that an hv nmos with its source near VSWON (about 1.8 V)
       and its gate at 3.0 V loses its overdrive to body effect at sf_cold. A
       short run (W 0.5 µm, L 0.45 µm, bulk at 0 V) gave vth of 0.93 to 1.04 V
       and still 1.9 to 4.7 µA at every corner (3.5 µA at sf_cold), so the
       fault is weaker than claimed but real for speed.
     - Low to medium
     - The settle bench runs at every corner with the real drivers, and the
       driver test reads the gate level of the on switch and its fall time at
       every corner. A PMOS pull-down is the fallback.
     - The block's pull-down is an hv nmos of W 1 µm and L 0.45 µm, twice
       the width of the pull-up. The sat bench prints the largest distance of
       a switch gate from its rail (VSWON for an on switch, VDD for an off
       one) at both codes in every run of the row, and reads at most
       0.29 µV at the five corners on the schematic (doc/sat-bench.md). The
       fall time is open: the switching benches.
   * - Near-miss. The units' CS length is halved.
     - At the master's gate voltage a halved length doubles the unit current,
       so idd fails, and raises σ/I by about √2 at equal overdrive. The
       sigma_i row fails only if the design sits above 0.6 %/√2 = 0.42 %.
     - Low
     - None. The design is not weakened so that this fault fails, and if
       halved_cs_sigma passes it is listed as a miss.
     - The halved_cs_sigma fault of signoff/fbdac4.toml halves the units'
       length and keeps the master, and it fails sigma_i at the procedure's
       sizing (see R13). The halved_cs_sat fault plants the same patch
       against the sat row, see R12.
   * - S1. The settle bench can take a slowly drifting current as i(∞).
     - Events are 1 µs apart and i(∞) has no defined source, so it reads
       naturally as the value just before the next event. With about 9 pF of
       gate on VBP and a master gm of about 1.5 µS (τ ≈ 6 µs before
       decoupling), a 0→15 event that leaves VBP 0.5 mV off gives
       15 × 1.5 µS × 0.5 mV ≈ 11 nA of output error against the 2 nA allowed,
       yet the row passes against the 1 µs value while true settling takes
       about 10 µs. The case holds for the array as drawn: an AC run on the
       bus (doc/runs/vbp_pole.sp, schematic array at tt, provisional sizing)
       gives 1/gm of 732 kΩ, 9.0 pF of gate and τ = 6.6 µs. The dummies add nothing there,
       because their gates are tied to VDD.
     - High
     - Not built yet. The rule for the part is that i(∞) of every event comes
       from a separate DC operating point at the new code, at the same corner,
       vout and load, with solver tolerances well below 0.01·I_u. The rule
       stands in the reason of the settle row of signoff/pending.
     - doc/runs/vbp_pole.sp for the bus pole. ``temper transient`` takes
       i(∞) of every event from a DC operating point at the new code in the
       same deck, with reltol 1e-6 and abstol 1e-15. Its 20 µs runs with VBP
       on the master diode (three time constants of the bus) move VBP by
       0.150 mV in a 0→15 event, and the error stays below 0.01·I_u from
       3.55 ns on. With VSWON on a replica branch the same event puts
       65 fC into VSWON, and 30 pF to VDD is needed to settle the error
       within 20 ns (doc/dynamic-model.md, commit 64e67a9). The settle row
       is open: block and its benches.
   * - S2. The D/DB skew has two readings.
     - The skew can be read as the D edge time minus the DB edge time or as
       turn-off minus turn-on, and on falling codes the two readings give
       opposite crossings. The settle bench, the crossing bench and the
       datasheet could then each apply a different sign.
     - Medium
     - Not built yet. The rule for the part is that the skew is the turn-off
       input edge time minus the turn-on input edge time for both code
       directions. The settle bench uses one fixed value at every corner, and
       the datasheet states it with a tolerance taken from simulation.
     - temper/transient.py defines the skew as turn-off minus turn-on edge
       for both code directions, and tests/test_transient.py renders rising
       and falling codes with the edges in that order. The crossing
       calibration of ``temper compare-dynamic`` runs 7→8 and 8→7 at every
       skew from −16 to +4 ns, and the two agree to 0.01 mV in v_xi and
       0.001 in γ_X (``make crossing``, commit 34c50a2). Its charge slope,
       held against +I_u in CI, would read −I_u with the sign swapped. At the
       procedure's sizing the slope reads 76 nA (tt) and 130 nA (ss_hot),
       because node X leaves the CS's saturation within the gap, and it is a
       listed miss, so a swapped sign would now print as a miss too and no
       longer fail CI. The settle bench and the datasheet are open: block and
       its benches.
   * - S3. The corner-crossing run uses a bench that a dead block passes.
     - The run at the crossings beyond the five corners (ss at −40 °C, ff at
       125 °C and 3.0 V, and the res/cap corners crossed with the opposite
       transistor corners) used the supply bench, which sets only an
       upper limit on idd. A block that draws no current passes it, so the run
       shows nothing about whether the block works at those crossings.
     - Medium
     - The rule for the part is that at each listed crossing the supply,
       rout, sat and settle benches run once at their limiting vout without
       mismatch, and each is judged against its row.
     - The supply, rout and sat benches of signoff/fbdac4.toml now judge the
       block's schematic at the five corners, each against its row, and the
       sat bench fails a block whose devices leave saturation or whose
       operating point does not converge. The run at the crossings is open:
       the crossings as design points of spec/fbdac4.toml, and the settle
       bench.
   * - R11. The square-law window is off-centre, so a generator aimed at (14)
       fails the sat row.
     - The unit cell at ss_hot (3.0 V, 125 °C), vout 2.3 V and the provisional
       sizing has, by PSP, its switch edge at VSWON 1.555 V and its CS edge at
       1.953 V, with equal margins at 1.752 V. (14) puts the edges at 1.502
       and 1.789 V and the midpoint at 1.645 V, where the switch keeps 62 mV
       with no mismatch. A generator 43 mV below that midpoint leaves the
       switch about 32 mV, so the row fails on the nominal cell. The
       square-law V_OD of the CS (0.355 V) lies far above its vdss (0.259 V).
     - High
     - The window edges and the bias targets come from the kit's vdss at each
       device's bias, and a nominal sweep of the unit cell at each corner
       checks them.
     - ``temper size`` takes both edges and the VSWON level from the PSP
       saturation tables of the record (temper/static/saturation.py) and
       writes the level of each corner into the sizing file. At the
       procedure's sizing the midpoint of (14) lies 237 mV below that level at
       ss_hot (1.515 against 1.752 V, doc/procedure.md, section PSP against
       the square law). ``temper compare-edges`` (``make compare-edges``, a CI
       stage after compare-cell) holds the procedure's window edges against a
       nominal ngspice sweep of the unit cell at every corner. ``temper
       static`` still prints the square-law windows only. The sat bench
       judges the row with PSP's vdss at each device's own bias on the
       block's schematic, with the real generator: the row misses at fs_hot
       by 2.8 mV (47.2 mV, the on switch, vout 2.3 V) and holds with 56.0 mV
       at ss_hot (doc/sat-bench.md), because the generator sits 22.7 mV
       below its target at fs_hot (doc/vswon-generator.md).
   * - R12. The halved-CS patch passes the sat row at the provisional sizing.
     - With the units at L 15 µm and the master at 30 µm, a unit carries
       401.7 nA. At vout 2.3 V and VSWON 1.753 V the margins of the switch
       and the CS are 161 and 85 mV at ss_hot, 140 and 107 mV at fs_hot and
       257 and 133 mV at sf_cold, about 10 σ inside the 50 mV of the row.
     - Medium
     - None to the design. The patch is run on the procedure's sizing, whose
       window is centred on the real edges, and if it still passes it is a
       listed miss.
     - The halved_cs_sat fault of signoff/fbdac4.toml plants the patch at
       the procedure's sizing and runs the sat row alone. It puts the row at
       −57.6 mV (a CS half at ss_hot, vout 2.3 V, sample 21), with 187 of the
       400 runs under 50 mV. signoff credits no catch, because the row
       already misses without the patch (47.2 mV at fs_hot), so the fault is
       listed in signoff/pending until the row is met (doc/sat-bench.md).
   * - R13. The halved-CS patch catches sigma_i only by chance.
     - With the master kept, σ/I grows by √2, so the patch is caught only if
       the nominal fixed-seed figure lies above 0.424 %. With the 11.3 %
       standard error of a 40-sample σ, no allowance gives both a 95 % chance
       that the row passes on fresh seeds and a 95 % chance that the patch is
       caught. An allowance of 1.19 gives 95 % and 92 %.
     - Medium
     - The allowance is chosen for the row and not for the fault. Both
       figures are run in the issue that sizes the cell, and a patch that
       passes is a listed miss.
     - ``temper size`` takes the allowance 1.1829, √(q/39) for the 95 %
       quantile q of a χ² of 39 degrees of freedom, and
       tests/test_procedure_parts.py holds it. signoff's mc bench reads
       0.4833 % at ff_cold on the procedure's sizing. The halved_cs_sigma
       fault (units at L 10.59 µm, master kept, ``make promote layout``,
       then the spec check) reads 0.6147 % at ff_cold and 0.6094 % at
       sf_cold, so it is caught, by 2.5 % of the limit. σ/I grows by 1.27
       rather than √2, because the width term of the 0.785 µm halves does not
       change with the length, so on a fresh seed set the patch can pass
       (doc/procedure.md, section Fault: halved CS length).
   * - R14. The candidate follower cannot restore VSWON within the settle
       row.
     - A follower at 200 nA has at most 5.8 µS at 125 °C. With 3.3 pF its
       time constant is at least 0.57 µs, so a 20 mV kick is still 12.9 mV
       after 250 ns, and a decay to 1 % within 250 ns would need 2.1 µA of
       bias, 4.7 times the budget.
     - High
     - The need is restated as the output error below 0.01·I_u within 250 ns
       on both outputs, judged by the settle bench, and the steady shift at
       the busy-loop activity inside the window budget. The generator and its
       capacitor are chosen by the 0→15 disturbance run at ss_hot.
     - Open: block and its benches (the VSWON generator, the settle bench).
       The procedure sizes the window for a systematic generator error of
       25 mV, the design target of spec/fbdac4.toml, which the block's
       generator must meet.
   * - R15. The settle bench at a 0.1 ns step alone overruns the CI budget.
     - A 4 µs run of the bare switched array took 46.7 CPU-s at a 0.1 ns
       step, so ten runs of 32 µs take 62 CPU-min before the drivers and the
       extraction, and about 125 with them.
     - Medium
     - Events are placed one clock (500 ns) apart, the maximum step is 1 ns
       and is checked once against a 0.1 ns run, and one full-block run is
       timed before the bench's count is fixed.
     - Open: block and its switching benches.
   * - G1. The flipped follower oscillates with the capacitor to VDD.
     - At tt, 3.3 V, vout 1.65 V and code 0, a 0.65 fC kick (130 nA for 5 ns)
       into VSWON grows into a limit cycle of +33/−168 mV with a 3.5 µs
       period, and the OUTN current error reaches +19 nA against 2 nA. The
       same happens at the other four corners, with 1 pF and with 30 pF. Both
       DRAIN (about 1 GΩ) and VSWON are high-impedance nodes, so the loop has
       no phase margin, and no DC check can see it.
     - High
     - The output stage is designed for phase margin, or with VSWON as its
       only high-impedance node, and is proven by a small-kick transient of
       at least 30 µs at every corner and crossing, an AC output impedance
       and the 0→15 kick.
     - Open: the tracking VSWON generator. The committed generator is the one
       that oscillates; the sat bench and ``temper vswon`` read it at DC only.
   * - G2. The proposed generator has no current left for its X reference.
     - idd at ff_cold is 3.649 µA, of which the generator takes 0.449 µA. A
       replica at I_u on top would give 3.849 µA, over the 3.8 µA of the row.
     - High
     - The generator is budgeted branch by branch with idd judged at
       ff_cold. The follower's bias can be cut, because the switches only
       push charge in, and the replica's current can be shared with the
       output stage.
     - The supply bench judges idd at every corner on the schematic (worst
       3.650 µA at ff_cold). The budget of a new generator is open: the
       tracking VSWON generator.
   * - G3. The replica's own mismatch is outside the ±30 mV split.
     - One replica switch (W 1 µm, L 0.5 µm) has σ(VSG) of about 6.6 mV,
       common to all 15 cells, and the worst of 40 samples is about 15 mV.
       With its drain at VSS, DIBL puts its VSG 17 to 19 mV below that of a
       switch at vout 2.3 V.
     - High
     - The replica is a series-parallel array of switch-sized devices (2 × 2
       or more) with its drain held near 2.3 V, and the ±30 mV is split
       again with its measured σ.
     - Open: the tracking VSWON generator.
   * - G4. The drain-side rule reads a stacked CS about 40 mV worse than it
       is.
     - At ss, 125 °C, 3.0 V and X at 2.55 V, a single CS of W 1.57 µm and
       L 21.175 µm keeps 86.6 mV, while the same CS as three 7.06 µm segments
       judged by its drain-side segment keeps 43.1 mV and fails the row,
       although the stack leaves saturation within 10 mV of the single
       device.
     - Medium
     - A stack with one gate is one device, whose edge is the vdss of the
       equivalent single device, checked once against the stack's own I–V.
     - The sat bench finds the series stacks of the block by their nets and
       judges each by its drain-side segment, the pessimistic reading, which
       the generator's follower passes with more than 270 mV at every corner
       (doc/sat-bench.md, tests/test_sat_bench.py for the stack rule). The
       unit sources are single devices, so the rule does not touch them. The
       equivalent-device edge is open: the window command and the crossings.
   * - G5. The runs that choose the generator come after its figures are
       used.
     - The generator would be chosen on DC figures, the procedure would
       record them, and the 0→15 disturbance run that chooses the circuit
       and its capacitor would come only with the switching benches, so G1
       and G4 would send both back.
     - Medium
     - The small-kick stability run and the 0→15 kick move forward to the
       generator's own work, and the stack rule is set in the sat bench
       before the procedure takes the generator's figures.
     - The sat bench and its stack rule exist before the generator is
       replaced. The stability runs are open: the tracking VSWON generator.
   * - V1. A series stack of two segments does not follow the area law.
     - The source-side segment, in triode, weighs 0.31 and the drain-side one
       0.70 in the stack's current, so the V_T variance is 1.16 times the
       area law: at ff_cold a stack of 2 × (1.42 × 9.62 µm) reads σ/I
       0.515 % against 0.481 % for the committed halves.
     - Medium
     - The parallel halves stay.
     - Signoff LVS of fbdac4_array and the device counts of
       tests/test_netlist.py hold every unit as two parallel halves of the
       full length.
   * - V2. At the size that meets the target, the segments leave the kit's
       range.
     - With the weights of V1 the stack needs 30.2 to 31.3 µm² for 0.49 %,
       and each segment of two would be 10.1 to 10.3 µm long, past the
       PCell's 10 µm.
     - Low
     - The length past the PCell's range is stated as a modelling
       assumption.
     - doc/procedure.md lists the CS length of 21.175 µm, past the kit's
       stated range of 0.4 to 10 µm, as an extrapolation of the model. The
       datasheet is open: hand-over views.
   * - V3 and V4. Unequal segment weights move the centroids, and the middle
       nodes need more routing lanes.
     - Point-symmetric sites would put each unit's V_T-weighted centre 2.3 to
       7.4 µm off the array's centre, which ``temper check-layout`` cannot
       see, and every column would need 16 more lanes.
     - Low
     - None: the series split was withdrawn, so neither arises.
     - Not applicable while the units stay single devices.
