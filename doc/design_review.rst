Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan, and the plan was fixed before design began. A second reading of the plan added cases S1 and S2. Each case below is covered by a row of the sign-off configuration or by a named run. Results are from the schematic, in the clean-clone run of ``.ci/run`` (``signoff run signoff/diptrimrail.toml``) on 24 December 2026, and the whole set is rerun by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - With the body on vout, Cgs and Cgb of the driver are bootstrapped, so only Cgd and wiring integrate the amplifier's current. At 0.1 mA, 85 C and high capacitance the margin falls to 20 to 33 degrees.
     - blocker
     - 7.5 pF of MIM from the gate to vss in dtr_driver (three 25 x 50 um plates).
     - Row phase_margin at 0.1, 1 and 10 mA at every corner. Over the three corners: 61.1 to 66.3 degrees at 0.1 mA, 67.8 to 74.0 at 1 mA and 55.3 to 56.6 at 10 mA.
   * - R2
     - A follower cannot sink. After a 10 to 1 mA release the gate winds down and the rail comes back at 1 mA / 200 pF.
     - blocker
     - dtr_sink: a PMOS follower on vout driven through a translinear level shift from the gate. Its current times the driver's is constant (40 times the square of the 1 uA shift current), so by hand calculation it stands at 0.4 uA at 0.1 mA, and it takes over as the driver turns off, so the gate cannot wind up.
     - Rows load_step_overshoot and load_step_recovery; doc/loadstep.png shows both edges with no second excursion.
   * - R3
     - Kickback of the StrongARM through the 1 kohm of vref biases every decision toward "vout high".
     - blocker
     - A preamplifier with 0.5 pF of MIM on each output isolates the latch. cmp_clk is launched on the falling clock edge.
     - Row comparator_mean (our own, within 1 mV) at every corner, with vref through 1 kohm in the bench.
   * - R4
     - SETTLE was sized for a 16 mV step, but the bit-4 step is 16 PTAT LSB and a follower alone slews down at 5 mV/us.
     - serious
     - The sink pulls downward steps. SETTLE stays 12 clocks and is measured.
     - Row trim_residual (our own, at most 0.25 LSB), measured 0.1 clock before each strobe by scripts/wake_measure.py.
   * - R5
     - The wake-up count left out the decision clocks and underestimated the ramp.
     - serious
     - 80 clocks from rst_n to ready, and a 4 uA tail boost from dtr_railgood until rst_n rises.
     - Row wake_time.
   * - R6
     - With en already high during a supply ramp, the search runs in dropout and ends at code 63.
     - serious
     - dtr_railgood also requires the gate to sit below vdd by more than the amplifier's reach. The threshold is about 0.1 V, not the 0.3 V of the plan, because a regulated gate sits only 0.235 V below vdd at slow, -40 C and 10 mA.
     - Rows powerup_trim (our own, at tt, 100 us ramp) and railgood_gate, railgood_dropout.
   * - R7
     - An adc_bridge with two thresholds passes x to Verilog, and both halves of an x edge count as clock edges.
     - serious
     - Every adc_bridge into dtr_trim has in_low equal to in_high (0.9 V).
     - Row trim_strobes (our own, exactly 6 pulses of one clock in the wake bench) and logic_strobes in the co-simulation bench.
   * - R8
     - The comparator's offset budget used the per-pair Pelgrom figure as per device and gave the latch nothing.
     - serious
     - Preamplifier pair of 240 um2 per device (60 x 4 um), with the latch referred through a preamplifier gain of about 6.
     - Row comparator_offset, 30 samples at each corner.
   * - S1
     - At slow, -40 C, 3.135 V and 10 mA the regulated gate sits 0.235 V below vdd, so a 0.3 V gate condition never releases rst_n, and a detector that follows the condition resets the search on a later load step.
     - serious
     - Gate threshold about 0.1 V below vdd, above the amplifier's reach at every corner. After the first release only en low or a low rail asserts rst_n again.
     - Rows railgood_gate (100 to 220 mV) and railgood_holds. The amplifier's reach (row amp_reach) is 28.6, 61.7 and 104.5 mV at slow, tt and fast, so the suggested 50 mV is not reached at tt and fast; the release threshold is 111.7, 138.6 and 160.9 mV at the same corners, above the reach at each (clean-clone run of ``.ci/run``, 24 December 2026), which is the condition that matters. A one-off wake at slow and 10 mA (``signoff sim signoff/diptrimrail.toml wake --corner slow --samples 0 --at iload=10m``, schematic) released rst_n, gave six strobes and ended 0.53 mV below vref after 23.75 us; no row runs the wake at 10 mA.
   * - S2
     - With en low the rail is at 0 V, so a plain cross-coupled up-shifter can settle with search_hv high and leave the preamplifier on through power-down. The same can happen when en falls during a search at 10 mA.
     - serious
     - Every dtr_lsup is forced to out low and outb high by devices on vdd while en is low, and the preamplifier's enable is gated with en on the vdd side.
     - Row power_down, run with half of the shifter latches starting high and half low, and row power_down_cut (our own), en falling during a search at 10 mA. Row shifter_forced.


Review of the first landing
---------------------------

A later review of the first whole-circuit landing read the subcircuits and benches and ran the shortest benches at the crossings of the specification's ranges and under load activity. Its cases R9 to R14 are below. Results name their run and whether the core was simulated from its schematic or its extraction. "Sign-off run" is ``signoff run signoff/diptrimrail.toml`` in the working tree on 25 December 2026, in which every bench that includes dtr_core simulates its extraction (parallel transistors merged) and the other blocks are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R9
     - Kit MOS written with m=N alone draw one unit's mismatch for all N copies, so the 160-unit tail, the DAC cells and the pair's fingers spread like a single finger.
     - serious
     - mult=N beside every m=N on a kit device. The pair's sides, the DAC's cells, the tail and the tail diode stay separate instances. The merged extraction keeps m and mult on every merged transistor.
     - Every row with samples, rerun in the sign-off run: trimmed output -3.55 to +1.03 mV over 30 samples (was -5.31 to +1.54 mV), untrimmed -6.38 to +3.48 mV (was -17.2 to +9.7 mV), comparator sigma 0.87 to 1.10 mV (was 1.13 mV). The trimmed and untrimmed figures also include the later changes to the core. Before and after are in the design failure notes.
   * - R10
     - After a wake at 1 mA, 1 to 10 mA load pulses at the clock rate pumped the rail's average 73 to 99 mV above vref (schematic, tt, slow and fast), because the tail boost vanished on each release.
     - blocker
     - The sense copy's gate is fed through 1 Mohm and held to vout by 0.5 pF, so the tail follows the driver's Vgs averaged over two clock periods. The tail gain was raised to Iload/50 and the amplifier's mirror to 280/4 for the hot, low-supply crossings. The change was given to a fresh reviewer first (A1 to A5 below).
     - Rows activity_mean at all five corners, -7.56 mV worst at fast, and activity_mean_hot at ss, 3.135 V, 85 C, -13.85 mV (sign-off run, extracted core).
   * - R11
     - Load regulation of 10.9 mV at ss, 3.135 V, 85 C and 10.5 mV at fs, 3.135 V, -40 C, both at code 63; loop gain 23 dB and driver headroom 36 mV at fs, -40 C, 10 mA.
     - serious
     - Driver widened from 60 to 84 fingers of 20 um, with the sense finger kept at 1/120 (14 um). Three widths were tried (72, 84, 96 fingers).
     - fs, 3.135 V, -40 C is a corner of the configuration: load regulation 5.7 mV there, driver headroom 66.3 mV. Row load_regulation_hot at ss, 3.135 V, 85 C: 8.12 mV. Stretch row loop_gain: 26.4 to 44.6 dB (sign-off run, extracted core).
   * - R12
     - Phase margin of 51.95 degrees at ss, 3.135 V, -40 C with passives low and 10 mA.
     - serious
     - 600 ohm of high_po in series with the gate plates (a lead zero near 35 MHz). 300 ohm, 600 ohm and 1 kohm were tried.
     - ss, 3.135 V, -40 C with passives low is a corner of the configuration. Row phase_margin there at 10 mA: 56.2 degrees, the lowest of 15 points (sign-off run, extracted core; 65.9 degrees on the schematic with the 84-finger driver before the tail gain was raised, ``signoff sim signoff/diptrimrail.toml --corner ss_3v135_m40c_rclow --samples 0``).
   * - R13
     - No schematic block carried an estimate of its wiring.
     - moderate
     - Each block that stays schematic carries a capacitor on every net between devices, with the assumed length in its comment. dtr_core lost its estimates when it was drawn; its extraction carries Magic's wiring capacitance (3.7 pF in all).
     - Every row, rerun in the sign-off run.
   * - R14
     - requirements.txt lacked matplotlib, and the main job ran eleven simulations before it printed the trimmed figure.
     - minor
     - requirements.txt lists numpy, pytest and matplotlib. ``make wake`` runs the nominal wake alone and says so, and ``make mismatch`` runs the samples.
     - The two README commands on a clean clone (``.ci/run``).

The crossings run is recorded in doc/crossings.md. Its first run after these fixes found three more misses at ss, 3.135 V, 85 C (undershoot 165 mV, activity average -16.6 mV, first-trial residual 0.63 LSB), an undershoot of 151 mV at ff, 3.135 V, 85 C and first-trial residuals at sf, 3.6 V, -40 C and ff, 3.6 V, 85 C with passives high. They were mended by the tail gain and mirror above and by the search's longer start (B1 to B5 below), and are kept as rows at the slow corner taken to 85 C and the fast corner at 3.135 V: load_step_undershoot_hot 144.3 mV, load_step_undershoot_low_supply 132.1 mV, activity_mean_hot -13.85 mV and trim_residual_hot 0.059 LSB (sign-off run, extracted core). The last crossings run (``make crossings``, 25 December 2026, extracted core) met every row at the seven points, but the row load_regulation_hot judged at fs, 3.135 V, 85 C gave 16.0 mV at code 63. That case is the row load_regulation_fs_hot and stands in signoff/pending as unmet after seven recorded attempts; the design failure notes give each.

Review of the adaptive-bias change
----------------------------------

A fresh reviewer got the specification and the README's description of the filtered sense gate (then 1 Mohm and 1 pF, tail gain Iload/75) and of the gate's lead resistor. It worked the cases on a reduced model of its own (the kit's driver, sense device, filter and gate network, with a behavioural amplifier), not on our circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - A1
     - At ss, 3.135 V, 85 C the filter lets the 1 to 10 mA undershoot reach 145 to 165 mV in the reviewer's model, against 80 to 89 mV without it.
     - major
     - In our circuit the undershoot there did not move with the filter (163 mV at 0.3 pF, 165 mV at 1 pF, schematic); it was the tail's size. Tail gain raised to Iload/50 with a 280/4 mirror.
     - Row load_step_undershoot_hot: 144.3 mV (sign-off run, extracted core).
   * - A2
     - The sense device's Vds is a PMOS Vsg below the driver's, so it carries 0.36 to 0.81 of its nominal share across corners, and at ss, -40 C, 3.135 V, 10 mA it is in triode.
     - major
     - Confirmed in our circuit: at slow, 10 mA and code 32 the sense device has 75 mV of Vds with 1.06 V of Vgs, in triode (operating point of the loadreg deck of the sign-off run, extracted core). Not equalised. The mirror ratio was raised from 8:5 to 12:5 and sized at the hot, low-supply corners, where the loss costs the most. No row holds the tail current against load; the rows that the tail serves (undershoot, activity, load regulation) hold at every corner and crossing row.
     - Rows load_step_undershoot_hot, activity_mean_hot, load_regulation_hot (sign-off run, extracted core).
   * - A3
     - The filter averages Vgs, and the sense current is convex in Vgs, so under 50 % pulses the tail matches a 3.9 mA load, not the 5.5 mA average.
     - minor
     - The README says the tail follows the averaged Vgs. The model of the converter must filter Vgs, not the load.
     - Open for the model, which is not built yet.
   * - A4
     - The wake-up is slower because the sense gate lags during the start-up ramp, by 3.3 us at ss, -40 C in the reviewer's model.
     - minor
     - Confirmed: at slow the first trial came before the rail had settled (1.46 LSB, sign-off run on the extracted core). Filter cut to 0.5 pF and the search's start delay raised from 8 to 12 clocks.
     - Row wake_time: 28.25 us at slow. Row trim_residual: 0.074 LSB worst (sign-off run, extracted core).
   * - A5
     - The lead resistor is 674 ohm at l = 1.41 um and spans 510 to 867 ohm over passives and temperature, so the zero moves from 22 to 47 MHz, and the gain at 100 MHz rises to 0.62 in the reviewer's model.
     - minor
     - The resistor is drawn at l = 1 um (599 ohm at tt). The sign-off corners do set the passives (slow high, fast low, and a crossing corner low), so the zero moves with them. The stability bench prints the phase margin only; gain margin is not a row.
     - Row phase_margin at five corners, 56.2 degrees worst (sign-off run, extracted core). Gain margin was read once on the schematic of an earlier state (at least 23 dB at tt, slow, fast and the passives-low crossing) and was not rerun.

Review of the search's start delay
----------------------------------

A second fresh reviewer got the specification and a description of the change of START from 8 to 12 clocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - B1
     - rst_n comes from an analog detector with no synchronizer, so a release near a clock edge can leave some flops in reset for one clock more than others.
     - major
     - None. In dtr_trim only the counter's lowest bit changes on the first clock after release, so such a release shifts the start by at most one clock. A swept release phase was not simulated.
     - Rows trim_strobes and logic_code at every corner.
   * - B2
     - A load step after ready that pushes the gate above the release threshold would pull rst_n low and rerun the search.
     - major, if the release were not latched
     - dtr_railgood latches the release; only en low or a low rail assert rst_n again (case S1).
     - Row railgood_holds.
   * - B3
     - The 1.75 us margin on the wake-up time was shown only at 1 mA; a wake at 10 mA needs a longer ramp.
     - major until run
     - Run once: ``signoff sim signoff/diptrimrail.toml wake --corner slow --samples 0 --at iload=10m`` gave 27.75 us and 0.008 LSB at -40 C, and 26.75 us and 0.063 LSB at 85 C (extracted core). No row runs the wake at 10 mA.
     - The one-off run above.
   * - B4
     - The description's figures did not add up (1.4 mV over 1.05 mV is 1.33 LSB, and a 0.5 us pole predicts 0.20 LSB at START = 12).
     - minor
     - The residual is an extrapolation by scripts/wake_measure.py from three samples 1 and 2 us apart, not the distance read at one instant, so it does not scale with a single pole. The row's figures are the measure of record.
     - Row trim_residual.
   * - B5
     - With en high during a 1 ms supply ramp, rst_n can release below 3.135 V and the search can end before the supply is in range.
     - minor
     - None. The specification states the supply-ramp case at tt with the row powerup_trim, run with a 100 us ramp. A 1 ms ramp was not simulated.
     - Row powerup_trim: -0.72 mV (sign-off run, extracted core).

Cases of the model and the logic
--------------------------------

The model, the logic's own benches and the flow came last. They change no block, so they had no fresh review; the cases below were found while they were built, or are the cases that their benches were written to catch. Figures are from the clean-clone run of ``.ci/run`` on 25 December 2026 on commit ee8c69b (model bench at the five corners: extracted core with schematic driver and sink, against the fitted model), except where a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - M1
     - The model's DC output must follow the transistors' load curve at the low, middle and high codes. The plan's amplifier, a tanh with a fixed output conductance, missed by 3.6 mV at fast and code 0 near 0.1 mA, and could not bend the code-63 curve upward above 4 mA.
     - major
     - The trim current enters as a share of the tail, the up cells through the mirror, whose output loses current near vdd by an amount that grows with code; the pair leaves weak inversion as the tail grows (ispec); a standing leak from the gate node is shared with the tail above a knee current.
     - Row model_agreement (at most 3 mV): 0.20 to 1.04 mV over the five corners.
   * - M2
     - A DC sweep of the transistor loop can restart from zero at one point and land on the converter's off state, which a current-source load allows (the rail at -0.13 to -1.1 V). The static fit then fails, and a planted fault can be missed by a crash instead of a caught row.
     - major
     - The static deck draws its load from a source that lets go below a few hundred mV of rail and sweeps each curve up and down with more iterations a point (itl2 500, gmin 1e-15); a point of the upward sweep more than 0.2 V from vref is taken from the downward one, and any jump of over 20 mV left afterwards fails the bench.
     - Unit tests of merge_sweeps and check_smooth; the model bench at the five corners.
   * - M3
     - The model's small-signal loop is optimistic: its phase margin reads 4 to 42 degrees above the transistors', most at 10 mA, since it has no mirror pole and its output pole comes from the EKV fit alone. With the bootstrapped capacitance fitted as well, that capacitance took up the error and reached its 20 pF bound.
     - moderate
     - The bootstrapped capacitance keeps its drawn estimate (1.5 pF); only the gate capacitance and the tail gain are fitted, to the unity-gain frequency at 0.1, 1 and 10 mA. The model is not used for stability.
     - Figures pm_error_deg_* of the model bench, printed at every corner; the datasheet says so.
   * - M4
     - The long load record rests on the model's large-signal behaviour, which no static figure checks.
     - major
     - The model bench runs 9 mA pulses of 50 ns at the clock rate on the transistors and on the model in the same run and compares the shift of the rail's mean.
     - Row model_burst (our own, within 5 mV): -2.30 to 1.86 mV over the five corners.
   * - M5
     - A trim cell given the wrong number of units in both the schematic and the drawn array passes LVS and every static row, but breaks the search's monotonic steps.
     - major
     - The model's DNL over the 64 codes is a binding row of our own, at most 0.5 LSB.
     - Row model_trim_steps: 0.13 to 0.18 LSB; planted fault trim_cell_units (16- and 8-LSB cells given 15 and 9 LSB of units) gives -2.01 to -2.03 LSB at the five corners (``signoff sim`` of the model bench on a patched copy).
   * - L1
     - The search must end at the right code for every comparator offset in the trim range and saturate past both ends, with six one-clock strobes at the right times.
     - major
     - The logic bench runs dtr_trim through d_cosim around the model with an adc_bridge comparator whose threshold is the offset: 63 points half-way between code levels and two past each end.
     - Row logic_bench: 0 failures in 67 searches; planted fault early_strobe (strobe one count early) gives 201 failures (``signoff sim`` of the logic bench on a patched copy), and is caught in the run.
   * - L2
     - An output left x or z after a reset at power-up or in mid-search would reach the shifters as an undefined level.
     - major
     - All flops of dtr_trim have the asynchronous reset, cmp_clk's included.
     - Row logic_reset: 0 unknown outputs over 524 samples in Icarus; with cmp_clk's reset removed from a copy of the RTL, 2 (a run by hand).
   * - L3
     - A DC sweep of the model's code through B-sources gave each code the rail of the code before it, so every ideal code came out one high.
     - moderate
     - The logic bench takes the 64 static levels from one operating point a code, which agrees with separate runs.
     - Row logic_bench.
   * - L4
     - The trim logic must close timing at both library corners with a 5 % derate and route clean on sky130hd.
     - major
     - The stock OpenROAD flow with CORNERS = slow fast (ss at -40 C and 1.6 V, ff at -40 C and 1.95 V), timing repair after the clock tree, and OpenSTA one corner a session on the routed design.
     - Rows flow_violations, flow_setup and flow_hold: 0 violations, 12.98 ns setup and 0.25 ns hold slack.

Review of the steered trim DAC
------------------------------

A fresh reviewer got the specification and the README's description of the converter with the steered trim DAC (cells of 32 to 1 units of T/160 steered to the mirror's diode side or to the output side, no fixed cell, 1/0.5 um switches, a 280/4 mirror drawn as 16 fingers a side) before it was built. It worked the cases by hand and with single-device decks of the kit's 5 V devices, and ran no loop. Its four findings are below. Figures in the last column are from the sign-off run of ``make test`` of 25 December 2026 on commit a496258 (extracted core of the steered DAC) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - D1
     - The code during the start-up ramp is not 32. With the feedback low the gate's pull-up is T (1 + (2 code - 63)/160), 0.61 T at code 0, which in the reviewer's hand model adds 1.7 to 3.3 us to the ramp at ss, -40 C and could take the wake-up past 30 us.
     - serious
     - None needed in this design: the up-shifters force every code line low while en is low, so every wake starts from code 0, the slowest case, until the logic's reset code reaches the shifters. The wake rows measure that start.
     - Rows wake_time and wake_time_loads: 28.0 us at slow and 1 mA, 28.25 us at slow and 0.1 mA, 27.5 us at slow and 10 mA.
   * - D2
     - Unit mismatch (sigma 8 % at 1 mA for a 1 x 2 um unit, by the reviewer's deck) makes the step from code 31 to 32 err by 0.64 LSB sigma, as cells now enter from both sides; a 3 sigma gap of 2.9 LSB would leave the rail up to 4 mV from the comparator's threshold.
     - moderate
     - Kept as drawn: the gap is inside the main figure's 15 mV with the comparator's offset, and the units keep the tail's size and matching. The trimmed output with samples carries it.
     - Row trimmed_mismatch, 10 samples at tt, slow and fast (figures in the README).
   * - D3
     - The description claimed that gain and slew do not move with the code. At codes 0 and 63 the pair splits 0.30 and 0.70 of the tail, so its transconductance falls to about 0.85 of the mid-code value, and the code's net current of up to 0.39 T is added to the gate's slew one way and taken from it the other. The switches are no cascodes at 3.6 V, ff, 85 C and 0.1 mA, where the output-side switch is in triode.
     - moderate
     - The README says so. The loop rows run at codes 0 and 63 as well as 32 (R18).
     - Rows phase_margin_codes (57.6 degrees lowest, ss, -40 C, passives low, code 63, 10 mA), load_step_undershoot_codes (149.9 mV, fast, code 0), load_step_overshoot_codes, load_step_recovery_codes, and activity_codes (unmet, see R18).
   * - D4
     - The LSB is 1.09 mV at -40 C, 1.40 mV at 27 C and 1.67 mV at 85 C, not the "1 mV steps" of the specification's block list.
     - minor
     - None: a 1 mV step at 27 C would shrink the range at -40 C to about 25 mV, below the required 31 mV. The range row holds the requirement.
     - Rows trim_range_up and trim_range_down (32.95 mV up at slow, 34.9 mV down at ss, -40 C, passives low); stretch row trim_step, 1.08 to 1.61 mV.

Cases of the second and third landings
--------------------------------------

The landed design was reviewed again after the model, the logic and the drawn core were built. The cases below are those that the steered DAC and its benches close. Figures are from the sign-off run of ``make test`` of 25 December 2026 on commit a496258 (extracted core of the steered DAC) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R15
     - Load regulation of 16.0 mV at fs, 3.135 V, 85 C and code 63: the old DAC pushed 0.79 of the tail through the mirror's diode at code 63, so the mirror carried 1.09 of the tail and its output ran out of headroom.
     - blocker
     - The steered DAC: the mirror carries 0.70 of the tail at every code, and the DAC draws 0.39 of it instead of 1.18.
     - Row load_regulation_fs_hot: 7.0 mV, out of signoff/pending. Row load_regulation: 1.2 to 7.7 mV at the five corners.
   * - R18
     - Every loop bench held code 32, while the gate's slew current depends on the code.
     - serious
     - Stability, load step and held-code pulses run at codes 0 and 63 as rows at every corner. The mirror output's Vsd at 10 mA is reported against the Vdsat of a probe finger at the mirror's bias.
     - Phase margin 57.6 degrees and undershoot 149.9 mV lowest and highest at the end codes at the five corners (met). At code 0 the undershoot misses at ss, 3.135 V, 85 C (171.8 mV) and ff, 3.135 V, 85 C (158.8 mV), now the rows load_step_undershoot_codes_hot and load_step_undershoot_codes_low_supply, unmet after three attempts and in signoff/pending. The rail's average under clock-rate pulses moves by -23.0 mV at code 0 (fast) and +28.2 mV at code 63 (ss, -40 C, passives low) against 15 mV: the row activity_codes is unmet after three attempts and stays in signoff/pending (design failure notes). Stretch row mirror_reach: 8.4 mV at fs, 3.135 V, -40 C to 616 mV at fast, where the loop gain at code 63 and 10 mA is 23.9 dB. The loadreg run of row load_regulation_fs_hot prints -13.5 mV at fs, 3.135 V, 85 C (Vsd 266.8 mV against Vdsat 282.4 mV), with load regulation still 7.0 mV.
   * - R19
     - The activity bench's pulses started at 28.002 us, before ready at slow.
     - moderate
     - The pulses start at 31.002 us, after the wake-up limit, and the bench prints no figure unless ready was high at the first pulse and stayed high.
     - Rows activity_mean (-6.8 to +1.3 mV) and activity_mean_hot (-11.0 mV at ss, 3.135 V, 85 C).
   * - R20
     - Size comments no longer matched the devices: the sink's follower is 1/14 of the driver, not 1/10, and the pair was said to stay near weak inversion only up to 135 uA of tail.
     - moderate
     - Comments corrected in dtr_sink, dtr_amp, dtr_driver and dtr_replica. The pair's operating point at the full-load tail is reported by ``make pair``.
     - README table of the pair: inversion coefficient 0.005 to 0.074 at the full-load tail of 78 to 156 uA (``make pair``, schematic).
   * - R21
     - The wake rows rested on a 1 mA load.
     - moderate
     - Wake time and trimmed output are rows at 0.1 and 10 mA as well, at every corner. The residual at each strobe is reported at those loads.
     - Rows trimmed_loads (-0.90 to -0.02 mV) and wake_time_loads (28.25 us at slow and 0.1 mA). Stretch row trim_residual_loads: 1.22 LSB at slow and 0.1 mA, where the small tail leaves the rail settling at the first trial; the later trials correct it and the trimmed output is -0.02 mV there.
   * - R22
     - ``make wake`` failed on a clean clone (no extraction), and the README's use section came last and named only the whole CI.
     - serious
     - Every target that simulates builds the extraction first; the README opens its use section after the block diagram with the two commands and names ``make unit``.
     - The two README commands on a clean clone with an empty HOME.
   * - R25
     - The amplifier's mirror had 7 units a row on each side, so the two sides' centroids sat 1.888 um either side of the centre in y.
     - minor
     - 16 fingers of 17.5/4 um a side, 8 in each of the two rows, interleaved ABBA over BAAB.
     - Measured from the GDS of ``make layout``: both sides of the mirror, both sides of the pair and every DAC cell centred to 0.000 um in x and y.

Review of the gate boost
------------------------

The gate boost was read three times by fresh reviewers, each with only the specification and the README's description of the boost at the time, and each worked its cases by hand and with behavioural models of its own, with no transistor simulation. The first read the design with a fixed 10 uA return, armed by en. The second read it armed by ready, with the start-up tail boost raised to 8 uA. The third read it with the overshoot drain and the return of a 32nd of the tail. Their findings are below as G, H and J. Figures in the last columns are from the sign-off run of ``signoff run signoff/diptrimrail.toml`` of 25 December 2026 with the final boost (extracted core, the boost from its netlist), unless they name another run; the scratch runs are copies of the sign-off decks with the boost changed, on the extracted core.

First reading
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - G1
     - Below about 1 mA the 10 uA return exceeds what the amplifier can source at the threshold (about 0.42 of a 3 uA tail), so after a firing the return could pull the rail back through the threshold and set off a cycle of firings.
     - high
     - Confirmed on the transistors after a burst of 20 pulses from 0.1 mA (rail between 1.748 and 1.823 V for 20 us at ss, -40 C with passives low). The return is now a 32nd of the tail, in weak inversion, and an overshoot comparator drains the plate.
     - Row blip_settle: 48.3 mV with the 10 uA return (``signoff sim signoff/diptrimrail.toml blip --corner ss_3v135_m40c_rclow,tt,fast``), 8.5 mV at most with the final boost over the five corners, one and twenty pulses from 0.05, 0.1 and 0.5 mA, against 15 mV.
   * - G2
     - Armed by en, the boost fires during the start-up ramp and under trial codes of the search at 0.1 mA, and the comparator then samples a moving rail.
     - high
     - The boost is armed by ready through an up-shifter in dtr_top, and held off with its plate at 0 V until then.
     - Rows trim_residual (0.054 LSB worst), trim_residual_hot (0.042 LSB), trimmed_loads (-0.90 to -0.02 mV). Armed by en, the sign-off run read 10.6 LSB for trim_residual_hot and no residual at ss, -40 C with passives low.
   * - G3
     - After a short pulse the kick's charge is still on the gate when the load drops, so the rail overshoots.
     - high / medium
     - The overshoot drain takes the charge back once the rail is 51 to 80 mV above vref.
     - Stretch row blip_high: 122 to 167 mV after one or twenty 50 ns pulses with 10 ns edges from 0.05 to 0.5 mA (355 mV with the slow return and no drain, scratch runs). Stretch row blip_low: -125 to -405 mV. The step rows with the specification's 100 ns edges are met (below).
   * - G4
     - The kick is a fixed 4.4 pC, more than a 0.1 to 1 mA step needs, so the rail could overshoot after it.
     - medium
     - None needed at the points run. No row holds it.
     - A 0.1 to 0.5 mA step in 100 ns at six points (tt and slow at 85 C at code 32, fast and ss, -40 C with passives low at code 0, fs at code 63, slow at code 0) dipped the rail 46 to 76 mV and lifted it at most 0.1 mV above its level before the step (scratch runs with the first boost).
   * - G5
     - The pair sits in moderate inversion, so the threshold is not n UT ln 2.5, and a low threshold could fire at balance once mismatch and the rail's static error are added.
     - medium / high
     - The thresholds are measured and held by rows between 20 and 100 mV. A wider pair and mirror cut the spread from 6.05 to 3.55 mV sigma at tt but let the sag after a release set off cycles, so they were not kept.
     - Rows boost_threshold (42.4 to 65.5 mV) and boost_threshold_mismatch (32.7 to 78.7 mV over 30 samples at each of tt, slow and fast). The rail's static error after trim in the same run is at most 7.7 mV of load regulation plus 2.7 mV of trimmed output with mismatch.
   * - G6
     - After a release to 0.1 mA the rail sags near the threshold, which could fire the kick after every release.
     - medium
     - Confirmed at code 0 at fast and at ss, -40 C: the kick fires on the sag and the slow return then leaves the rail about 10 mV low for some 10 us.
     - Row load_step_recovery_light: 6.19 us at fast and 5.35 us at ss, -40 C at code 0, unmet and in signoff/pending; 0.81 to 1.45 us elsewhere. Row load_step_recovery_light_mismatch: at most 1.35 us over 10 samples at each of tt, slow and fast at code 32.
   * - G7
     - Under clock-rate pulses the kick cannot return within a 250 ns period, so after the first pulse it is spent and the dips deepen.
     - medium
     - The drain now returns each kick on the rise after its pulse. The average from 0.1 mA is still not held.
     - Rows activity_codes_light (-45.2 to +6.4 mV) and activity_mean_light (-23.2 to -6.9 mV), unmet and in signoff/pending. From 1 mA, activity_codes is met (-14.2 to +8.3 mV) and left signoff/pending.
   * - G8
     - pb falls only to the comparator's tail node, so the kick PMOS gets about 2.2 V of drive and k could take 30 to 80 ns to rise.
     - medium / low
     - None: k rose from 0 to 2.97 V in 18 ns at fast and code 0 (scratch run with the plate probed). No row measures the rise itself.
     - Rows load_step_undershoot_light_hot (132.0 mV) and load_step_undershoot_light_low_supply (122.0 mV).
   * - G9
     - The comparator adds 8 uA always, and the return more whenever pb is low.
     - low / medium
     - None: the quiescent current stays inside its limit with both comparators.
     - Row quiescent: 32.1 uA at tt, against 60 uA.
   * - G10
     - At power-down the clear switch dumps the plate and couples about -0.19 V onto the gate; at en rising the boost fired on the empty rail.
     - low
     - The arming of G2 holds k at 0 V from en low until ready, so en rising no longer fires the boost.
     - Rows power_down (1.14 uA) and power_down_cut (1.19 uA) include the boost.
   * - G11
     - The plate moves the gate's load between states.
     - low
     - At rest the weak-inversion return holds the plate at 0 V through a few kohm at 10 mA. With a return in moderate inversion (about 28 kohm) the phase margin fell to 60.2 degrees (scratch runs).
     - Rows phase_margin (61.8 degrees lowest) and phase_margin_codes (64.5 degrees lowest), with the boost armed at rest. No row measures the margin while the plate is returning.
   * - G12
     - With k held at vdd, vdd ripple reaches the gate; a firing kicks vref through the pair's Cgd; the held-code benches add an ideal offset; the model's agreement rows are static.
     - low
     - The held-code benches keep the ideal offset, stated in each deck, because the trim DAC's offset depends on the part's own mismatch. The model bench compares the step from 0.1 mA.
     - Stretch row supply_rejection: 41.8 dB lowest, boost armed at rest. The vref kick of a firing is not measured.

Second reading
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - H1
     - Under activity from light load the rail's average sits inside the trip band, and at the end of a burst the 10 uA return drags the gate down faster than the 3 uA tail can follow.
     - high
     - As G1.
     - Row blip_settle, as G1. A rail held for long at the trip point by a code offset was not run.
   * - H2
     - If ready falls while the part runs, the clear switch empties the plate in a few ns and steps the gate down.
     - high if ready can fall
     - None: ready falls only with rst_n, which dtr_railgood asserts again only when en falls or the rail falls below its low trip of about 1.25 V, so the rail has already collapsed. Kept as drawn.
     - Not run.
   * - H3
     - On a quick re-wake the arming could be stale, or dtr_railgood could release at once with the rail still up.
     - high
     - The up-shifter forces ready_hv low while en is low, and the logic's ready is cleared by rst_n, which dtr_railgood holds low while en is low, so the boost is never armed through a ramp. The release of dtr_railgood on a re-wake with the rail still up is its behaviour before the boost, left to the work on integration.
     - Not run: no bench pulses en low for 0.1 to 10 us.
   * - H4
     - With en low and the rail still up, the new up-shifter could draw current.
     - medium
     - None: its set and reset legs each have an NMOS gated by the shifter's enable in series, as in every up-shifter.
     - Rows power_down and power_down_cut as G10. The rail is not held up in those benches.
   * - H5
     - No boost before ready; the arming passes the up-shifter after ready.
     - medium
     - None: the load is held during the search, and the up-shifter's delay is under 2 ns.
     - Row shifter_up_rise: 0.87 to 1.59 ns.
   * - H6
     - The 8 uA start-up tail boost could cut the phase margin and ring the rail at the first trial.
     - medium
     - None: the first trial waits 12 clocks.
     - Rows trim_residual (0.054 LSB worst) and stretch row trim_residual_loads (at most 0.45 LSB, tt at 0.1 mA). The margin while the start-up boost is on is not measured.
   * - H7
     - Without a clock, or with a code held through the ramp, ready never comes.
     - medium
     - None: the code lines are forced low while en is low (D1), and the rail detector's trip of 1.35 to 1.42 V lies far below vref less the code's reach. A missing clock is a case for the integration section.
     - Row railgood_rail: 1.345 to 1.416 V. A missing clock is not run.
   * - H8
     - The rows may not cover their claims: threshold tails beyond 30 samples, a burst, a release.
     - medium
     - The blip bench runs bursts of 20 pulses. The recovery rows take the later of the two edges, so they include the release.
     - At slow the dip threshold's mean less 4.5 sigma is 16.6 mV, above the static error of the sign-off run (G5).
   * - H9
     - The wake time was quoted at slow only.
     - low
     - None: the wake rows run at every corner and at 0.1, 1 and 10 mA.
     - Rows wake_time (26.5 us) and wake_time_loads (26.25 us).

Third reading
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - J1
     - The kick over-delivers, the drain empties the plate while the load is still high, and the two could chase each other through a step.
     - high
     - None needed at the points run: the reviewer took the gate at 6 pF, where it has 7.5 pF of plates behind the lead resistor and the driver's own capacitance.
     - Step rows from 0.1 mA: undershoot 68.4 to 132.0 mV, overshoot 56.9 to 104.2 mV. Read from the waveforms of the same run, the kick lifts the rail by up to 78.9 mV above its level while the load is still rising (fast, sample 3 of the mismatch row), and the sag after the release reaches 77.6 mV (fast, sample 7); no row holds either. The number of firings in a step is not counted.
   * - J2
     - At 10 mA a part at its limits (rail 15 mV low from trim, 10 mV from regulation) could sit near the dip threshold, and ripple could fire the kick.
     - high
     - None: in the sign-off run the rail's static error is at most 7.7 plus 2.7 mV, against a lowest threshold of 32.7 mV.
     - Rows boost_threshold_mismatch and load_regulation (7.72 mV). No bench displaces the rail at 10 mA.
   * - J3
     - With the drain, the kick fires on every pulse of a burst, not once.
     - medium
     - The description was corrected.
     - Row blip_settle, as G1.
   * - J4
     - A plate left partly charged weakens the next kick, for a step that follows a pulse.
     - medium
     - None needed at the points run.
     - A 50 ns pulse 1 or 3 us before the step: dips of 72 to 143 mV from 0.1 mA and 52 to 85 mV from 1 mA (scratch runs of the final boost at six and five points). No row holds it.
   * - J5
     - The rail sits low while the plate empties.
     - low / medium
     - As G6.
     - Row load_step_recovery_light, as G6.
   * - J6
     - The stability bench sees the plate at rest, not while it returns.
     - low / medium
     - As G11.
     - Not run.
   * - J7
     - The drain could be on at balance.
     - low
     - None: its lowest trip point with mismatch is 38.5 mV above vref.
     - Rows boost_drain_threshold (51.2 to 80.1 mV) and boost_drain_threshold_mismatch (38.5 to 91.6 mV).
   * - J8
     - Intermediate steps, repeated steps and comparator delay have no row.
     - low
     - None.
     - Not run.

Cases of this landing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R16
     - After a wake at 0.1 mA, a 0.1 to 10 mA step in 100 ns dipped the rail 258 to 412 mV over the five corners and at 85 C, because the 3 uA tail and its filtered boost left the gate to fall with the rail and then slew at about 0.5 V/us.
     - blocker
     - dtr_boost: a comparator 33 to 79 mV below vref kicks 4.4 pC from vdd into the gate through a 1.5 pF plate, a second comparator drains the plate when the rail is high, and a return of a 32nd of the tail empties it otherwise; armed from ready (README, gate boost). The tail's share stays at Iload/50, because a smaller share raised the overshoot from 0.1 mA.
     - Rows load_step_undershoot_light (68.4 to 122.6 mV), load_step_overshoot_light (56.9 to 104.2 mV), load_step_undershoot_light_hot (132.0 mV) and load_step_undershoot_light_low_supply (122.0 mV), met at the five corners and codes 0, 32 and 63. Row load_step_recovery_light: 0.81 to 6.19 us, unmet at code 0 at fast and at ss, -40 C (G6). From 1 mA the undershoot fell from 123.2 to 83.0 mV at fast, the rows load_step_undershoot_codes_hot (86.4 mV) and load_step_undershoot_codes_low_supply (84.4 mV) left signoff/pending, and so did activity_codes (-14.2 to +8.3 mV). The average under clock-rate pulses from 0.1 mA is not met (G7).
   * - R17
     - Power-down current was given with no condition; it holds once the rail has discharged.
     - minor
     - Datasheet and README state it, and the far larger draw while vout is charged.
     - No run; powerdown starts with the rail at 0 V.
