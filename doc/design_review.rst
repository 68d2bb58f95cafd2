Design review
=============

The plan was reviewed before design work began, by reviewers who had only the
specification, the plan and the locked limits. Each fault below came with a
failing case. A second reading of the plan added cases C1 to C3. The last
column says which test or run covers each fault today, and plainly where none
does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the summing nodes clamped to vcm in reset, a bank sits at 0 in
       reset and at 2.2 Vos in use, so the shared fit leaves 1.1 (Vos,A -
       Vos,B) on each plateau, about 0.44% sigma on a +-1 plateau.
     - serious
     - Reset shorts only Cf. Each OTA sits in unity gain in reset, so both
       offsets reach the filter at all times as a constant.
     - levels prints each bank's offset in reset and in hold
       (offset_reset_a_mv, offset_hold_a_mv and the same for b). Over the
       four corners and the 19 seeds that finished in the clean-clone CI
       run they agree within 0.036 mV, and the worst seed's plateau is
       0.0565%. Seed 13 stopped in ngspice (pending). ota_loop runs the
       unity-gain reset state.
   * - R2
     - rst falls and sel[0] rises on the same edge through separate level
       shifters; a 0.1 ns overlap drains 10% of a group, 1.3% of a plateau.
     - serious
     - Reset in steps 24 to 30, step 31 idle.
     - The table tests check the reset steps. make race runs levels with
       every reset edge 50 ns behind the selects (bench levels_race, no
       row). At tt its eight plateaus lay within 0.0005 percentage points of
       the levels run's, and its gain error was the same 0.455%.
   * - R3
     - A run aborted at 115 us leaves six of eight plateaus, and the fit still
       returns a figure.
     - serious
     - Each measurement works out from the symbol list what it must find.
     - tcltest: truncated run, missing file, garbled and cut raw files, for
       both path and levels.
   * - R4
     - With a 20 us start-up (25.6 steps) the table's edges sit 0.6 step off
       the clk grid and at ss_cold a step settles only to -58.3 dB.
     - serious
     - 32 whole idle steps, selects 2 ns after a rising edge, samples 20 ns
       before the next.
     - The table generator refuses a first edge off the grid (tcltest).
       path runs at ss_cold in signoff.
   * - R5
     - A sequencer that learns code k at step 16k must start it a slot late,
       and the d_cosim run is then fitted one symbol early.
     - serious
     - Code k is sampled at the first step of slot k-1.
     - The sequencer strobes each code in the slot before its symbol runs.
       logic_bench compares it with the stored table at every step, and the
       d_cosim twin of the path bench (make cosim) is measured with its own
       17 idle steps, so symbol 0 is judged where it starts.
   * - R6
     - A loop gain of 100 that is 10% lower at +-0.6 V leaves 0.10% on each
       +-1 plateau, and the worst of 20 seeds reaches 0.19%.
     - serious
     - Loop gain at +-0.6 V within 5% of its value at +-0.2 V, every corner.
     - ota_loop prints the loop gain at 1 kHz with the bank holding 0, +1
       and +3 (gain_hold0_db, gain_hold1_db, gain_hold3_db) and the drop
       from +-0.2 V to +-0.6 V per side (gain_change_pct), at every corner.
       The plateau rows run at every corner.
   * - R7
     - 0.05% sigma of random error puts 0.15% at 3 sigma or less, so about
       two of 160 plateaus fail in a typical run.
     - serious
     - Random terms at most 0.035% sigma: 12 x 12 um units, 400 kohm input
       resistors of repeated 100 kohm units.
     - levels, 20 seeds at tt (row plateau_mismatch).
   * - R8
     - CI does not fit its 30 minutes at the plan's rates, and reltol = 1e-3
       allows 1.6 mV at vcm against 0.75 mV on a +-1 plateau.
     - serious
     - CPU budget per bench, runs from the operating point, reltol = 1e-4.
     - path and levels print their time points, Newton iterations and CPU
       time, and the README records them for a run alone and CI's wall
       time. See R10 for where they stand.
   * - R9
     - snr_db leaves out the kT/C frozen at each reset release; at ss_hot it
       would read 74.0 dB for 72.5 dB.
     - minor
     - Counted in snr_db.
     - tcltest of the snr arithmetic on known capacitors. noise prints the
       kT/C term with and without the reset (ktc_uv, ktc_no_reset_uv).
   * - C1
     - A bias that never starts at ss_cold sits at its dead final value when
       the ramp ends, so settle_us reads about 0 and the row passes.
     - serious
     - The startup measurement fails with no figure unless every bias output
       ends within 40% of its 10 uA design value.
     - tcltest settle-dead-bias. startup runs both ramps at every corner.
   * - C2
     - The OTA's switched-capacitor CMFB forms its own loop, which can ring
       at ff_cold while shape, plateau and pm_ota all pass.
     - serious
     - ota_loop probes the common-mode loop too, and pm_deg is the worst of
       every probe.
     - ota_loop probes the differential loop at the summing nodes and the
       common-mode loop at the OTA's CMFB sense pins, with the clocks held
       in p1 and in p2, in reset and holding 0, +1 and +3. pm_deg is the
       worst of the 16 margins. The switched CMFB is probed around a held
       state, because ngspice has no periodic analysis.
   * - C3
     - A sequencer that stops resetting the banks once symbols flow passes
       every row, while leakage builds up over seconds.
     - serious
     - The logic bench must compare every select, sign and reset with the
       stored table at every step.
     - logic_bench compares every select, sign and reset with the stored
       table at every step, reset steps 24 to 30 included, over the path and
       levels patterns. The planted fault logic_reset_idle (reset decoded
       only while idle) must fail it. The table tests check that the stored
       table resets every bank in steps 24 to 30.
   * - R10
     - A path run took about 21 CPU-minutes alone, and at trtol = 300 the
       levels runs stopped at three corners and seven of seventeen seeds.
       About 70 of a step's 175 time points sat at the falling clk edge.
     - serious
     - One setting for every run (trtol = 50, KLU in the transient decks),
       8 idle steps with each OTA's CMFB charge held at the operating
       point, and 601 transistors instead of about 870 (the select level
       shifters merged into the unit drivers, one NMOS to vcm). The bench
       clock is a PWL with every edge listed, because a pulse source stopped
       the path run at ss_cold on quiet rising edges. The model bench runs
       its transistor path beside its block runs, and the levels runs end
       half a step after their last plateau. Phases that move once a step
       were tried three times and not taken (clock generator note), and a
       looser chgtol was measured and refused, because it moved the clock
       gap and the smoothed output. KLU pivots with pivrel = 0.2, which
       runs ff_cold at the rate of the other corners and carries seed 13
       through, every deck runs on one thread, and the model bench runs its
       path in four parts. CI then took 64 minutes, within 70 but over the
       plan's 45, so the item stays in signoff/pending.
     - Every path, levels and seed run of signoff/ashfir.toml. The path run
       prints first_hold_change_mv, the first symbol's held level against
       the next symbol of the same level on the same bank. The README gives
       the CPU time, time points and Newton iterations of path and levels at
       tt, and CI's wall time.
   * - R11
     - The input wire loads had been left out of the schematics, because
       runs with them stopped at trtol = 300.
     - serious
     - Restored: 30 fF on every select, sign, reset and clk input, 20 fF on
       every unit driver gate line.
     - Every path and levels run carries them.
   * - R12
     - The filter's differential loop gain at 1 kHz is 56 dB at ff and 85 C,
       and a class-A output stage loses gain with swing.
     - serious
     - The first-stage loads went to 16/3 um, and each output now sinks a
       fixed 150 uA plus half of the opposite output device's current,
       through a 1/20 replica and a 1:10 mirror, so both halves keep their
       gain at full swing. The drop is at most 3.1% at every corner and
       crossing, against 10 to 45% before.
     - opamp_loop prints the loop gain with the output at zero and at
       +-0.75 V per side and the drop between them, at every corner.
   * - R13
     - The shape error is set by a residual of 100 to 360 uV on moving steps,
       in the direction of motion. The bank output's closed-loop output
       impedance carries the filter's input current, which changes while the
       filter's internal node settles. With the far ends of the input
       resistors tied to a fixed 1.65 V in a diagnostic run, the residual
       fell to 3 uV or less.
     - serious
     - The summing OTA's gm is doubled (200 uA tail, 400/0.5 um pair in weak
       inversion). On the settling bench at ss_hot the worst moving-step
       residual fell from 470 to 282 uV and the short pattern's shape error
       from -65.9 to -70.3 dB.
     - The settling bench prints each bank's worst moving-step residual at
       every corner; path at every corner.
   * - R14
     - Each folded-cascode branch of the summing OTA carried the small
       difference between M10's current (a PMOS mirror) and the input
       device's (half of an NMOS tail), about 11 uA of 112 uA at tt and
       8.1% of M10 at ss, 85 C with bcs passives. A shortfall of M10 starves
       the branch, and the loop gain fell 7.3% and 11.2% between +-0.2 and
       +-0.6 V at the two 85 C crossings with bcs passives.
     - serious
     - M10 and M11 carry 167 uA at tt, 40% of it down the branch, and the
       sinks are sized for it. At +0.6 V the cascode M12 then kept only
       69 mV of drain margin while M10 kept 253 mV, so R1 was shortened to
       84 um and M12 widened to 264 um to split the 0.75 V between them at
       3.0 V. Half of the bias resistor is rsil, whose positive temperature
       coefficient takes the bias current at the hot bcs crossing from
       14.4 to 13.1 uA.
     - ota_loop prints the smallest branch current and its share of the
       fold source over every state, both sides (row ota_branch, at least
       25%, at every corner), and the swing rows at every corner; make
       crossings. doc/notes/ota.md records the six attempts.
   * - R15
     - The OTAs' switched-capacitor CMFB was never shown starting from an
       off state: every long bench starts from nodesets with both phases
       high and the outputs at vcm.
     - serious
     - A power-down input pd (high = off) through its own level shifter
       turns the bias, both OTAs and the op-amp off and stops the clock
       phases. A clamp made by the bias holds the amplifier outputs at vcm
       and each cmfb node at its ibias gate, which is the CMFB's settled
       charge, until about 0.7 us after the bias runs again. The sequencer
       holds both banks in reset while pd is high, and the model holds its
       outputs at vcm for its wake time.
     - The wake bench starts in power-down with clk running and nothing
       preset, at every corner (rows pd_current, wake_time,
       first_symbol_wake and pd_glitch). startup_pd ramps the supply with
       pd high. logic_bench powers the sequencer down mid-symbol. The
       planted fault fault_mode leaves the start-up disabled after the
       wake.
   * - R16
     - The datasheet's plots printed the run folder of the machine that
       made them in their footers.
     - minor
     - make plots names the run by the commit of the checkout that holds
       it and the time of its values.csv.
     - tests/plots.test checks the label of a run and of a record file,
       and that a label without a commit fails.
   * - R17
     - The wake rows could not fail on an IP that does not wake. Every final
       value was taken at the last idle sample, 9.7 us after pd fell, and
       each common mode was judged against itself, so with the clamp
       timer's capacitor 1000 times too large (clamp never open, -3 pulse
       at 0.52 V) all four wake rows were met at tt.
     - serious
     - The wake bench has 20 idle steps, so the first reset opens 12.8 us
       after pd falls. Each bias output and common mode is judged against
       its level in normal operation (its bank's reset after the first
       symbol), and one still outside its band at the last idle sample
       reads as the whole span. The clamp must open before the first
       reset does, and the first symbol is also held to its ideal
       plateau.
     - The wake bench at every corner (rows wake_time, wake_clamp,
       first_symbol_wake, first_level_wake). The planted fault clamp_stuck
       keeps the clamp closed: at tt it read a clamp lead of -43.3 us and a
       first level 65.6% off, while first_symbol_wake still read 5.4e-5%.
       tests/measure.test holds a pinned common mode, a late one, a
       stuck clamp and an attenuated first symbol.
   * - R18
     - The power-down current was taken only after the operating point, so
       a bias core or latch that stayed on after pd rose from operation
       would have read as off.
     - serious
     - The wake bench runs on 4 us after pd rises, and row pd_current
       takes the larger of the window before pd falls and the one 3 to 4 us
       after pd rises.
     - The wake bench at every corner (row pd_current). After pd rises the
       current decays from the OTAs' bias lines as a subthreshold tail,
       0.40 to 0.68 uA in that window (doc/notes/powerdown.md).
   * - R19
     - With pd low on a slow supply ramp the clamp timer followed vdd once
       the bias core ran (about 1.1 V), so the clamp opened long before
       the amplifiers could work. The one run of this case with the real
       clamp stopped with "timestep too small".
     - serious
     - A supply check in the bias (a PMOS diode on a 1/8 copy of the core
       current, then an NMOS threshold) holds the timer's capacitor empty
       until vdd is above about 2.3 to 2.4 V, 0.5 V above the supply on
       which both amplifiers hold their common mode. The stop did not come
       back on the present circuit. At ff_cold it sat where the clamp
       opened on 1.06 V with the OTA outputs near vdd.
     - powerup ramps vdd in 1 us with pd low, clk running and nothing
       preset, then strobes symbols (rows powerup_wake,
       powerup_first_symbol, powerup_first_level and powerup_clamp at every
       corner). The 1 ms ramp (powerup_slow) costs about 5,000 CPU-seconds
       a run and runs outside CI through make powerup-slow, on the rows
       of benches/powerup_slow.toml: met at tt, ss_cold and ss_hot; at
       ff_cold the simulation stops at 943 us on a falling clk edge
       (signoff/pending).
   * - R20
     - With vdd up and vddd at 0 every level shifter had no pull-down, so
       both outputs could end high. pd could not hold the IP off, and a
       unit driver's vcm and bus switches could conduct together.
     - serious
     - A cell vdddsense makes vddd_off, high while vdd is up and vddd is
       not, with no static current once vddd is present. It drives one
       small pull-down in each of the 38 level shifters, which hold the
       power-down state: pd asserted, selects low, resets and signs high,
       clock phase 1 on.
     - supply_order ramps vdd with vddd at 0, holds, then ramps vddd, at
       every corner (rows supply_order_overlap and supply_order_current).
       Without the pull-downs the same bench drew 55 to 96 uA.
       doc/notes/supply.md. vddd lost while vdd stays up is not covered.
   * - R21
     - The model's committed parameters and the records came from the
       circuit before the OTA's branch and the bias change, and the
       crossings, race and d_cosim runs had not been made on the released
       circuit.
     - minor
     - make model-args copies the model bench's parameter file at tt, and
       the model bench counts the committed parameters that differ from
       its own (row model_args, at most 0), so CI fails when they are not
       this circuit's. make model-corners writes the parameters of the
       other three corners, each checked against the transistors there.
     - Row model_args at tt. make race read a worst plateau of 0.00107%
       and make cosim a shape error of -76.647 dB at tt on 78690ac. make
       crossings on 81ee5d1, with the wake, power-up and supply order
       benches at the crossings, met all 217 figures once the power-up
       decks took at most 5 ns a step; with 10 ns powerup had stopped at
       two ff crossings at 3.6 V (doc/notes/crossings.md).
   * - R22
     - The clock image named no pattern or measure, and a 78 Hz bin of
       random symbols stood against the -55 dB line.
     - minor
     - The datasheet and README name both; the records give that bin no
       line.
     - make records.
