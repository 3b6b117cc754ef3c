# Design failures

Each note gives the case that failed, its cause and the fix. Figures are from the schematic, run with `signoff sim signoff/diptrimrail.toml BENCH --corner CORNER` on the files of that moment, unless the note names another run or says that the core was extracted.

## Load regulation of 75 mV at code 0 (loadreg, tt)
- The first amplifier had a 10 x 2 um pair and an LSB of 1/50 of the tail. The thick-oxide pair shows gm/Id of only 17.5 per volt (n of about 2.2), so one LSB was 2.5 mV and the extreme codes unbalanced the pair so far that the correction moved with the tail.
- Fixed by an LSB of 1/80 of the tail (two 1 x 2 um units out of 160) and a wider pair. Code 0 then moved 1 mV from 0.1 to 10 mA.

## Load regulation of 10.04 mV at code 63 (loadreg, slow)
- At 10 mA the PMOS mirror carried 56 uA with W/L = 30/6 and sat 0.38 V below vdd, at the edge of triode, so the mirror ratio moved with the gate.
- Fixed by a mirror of W/L = 240/4, which stays near weak inversion. The slow corner dropped to 2.3 mV and fast to 6.6 mV.

## Phase margin of 46 degrees at 0.1 mA (stability, tt)
- The gate capacitor was drawn as two 25 x 25 um plates on an assumed 4 fF/um2. The kit's MIM is 2 fF/um2, so Cgg was 2.5 pF and the crossover sat too close to the output pole and the mirror pole.
- Fixed by 7.5 pF of MIM on the gate (three 25 x 50 um plates). The margin is now 60 degrees or more at 0.1 mA at every corner.

## Undershoot of 175 mV and overshoot of 154 mV (loadstep, tt)
- The sense mirror added Iload/400 to the tail, about 4 uA at 1 mA. That slews the gate too slowly for a 9 mA step into 200 pF, and Cgs pulls the gate down with the rail during the first 50 ns.
- Fixed by a tail gain of Iload/75 from the sense mirror. The step then gave 124 mV and 101 mV at tt with 5 pF on the gate; with 7.5 pF the fast corner gives 133 mV and 113 mV.

## Load regulation of 11.7 mV at code 0 (loadreg, fast)
- With the larger tail gain the tail reaches 135 uA at 10 mA, and the 120/1 pair entered moderate inversion. The trim correction, a fixed current over gm, then grew with the load.
- Fixed by a pair of W/L = 240/1. Fast gives 5.9 mV. The pair's larger gm leaves 55.3 degrees of phase margin at 10 mA in the fast corner, so any later change to the pair must recheck stability.

## Wake bench voided by a time reversal in the Icarus shim (wake, tt)
- The logic was compiled with a 1 ps time precision. When ngspice rejected a time step after the co-simulation had already advanced, the shim went back 4 ps, more than one tick, and printed an error that voids the run.
- Fixed by a time scale of 1 ns / 1 ns in dtr_trim.sv. The logic has no delays of its own, and a step back shorter than one tick is absorbed silently.

## Residual at the strobe read as "not settling" (wake, tt)
- scripts/wake_measure.py sampled the rail at the strobe's own edge, where the comparator's kick moves it by about 0.3 mV, and it divided two differences of a few microvolts on a settled rail.
- Fixed by sampling a tenth of a clock before each strobe and by treating differences under 20 uV as settled ripple. The tests cover both records.

## Two converters in one deck (powerdown, fast)
- The first power-down bench held three converters in one deck. ngspice loads one Icarus co-simulation per process, so the second and third logic blocks had no ports.
- Fixed by one converter per deck. The shifter latches start half high and half low in powerdown, and the cut-short search has its own bench, powercut.

## Mismatch shared by every copy of a multiplied device (comparator and wake, samples)
- Kit devices were written with m=N alone. The kit's mismatch then drew one sample for a unit and gave it to all N copies, so the sigma of a 16-finger pair was that of one finger. The comparator's offset came out at a sigma of 1.13 mV and the trimmed wake error spanned -5.31 to +1.54 mV over 30 samples (untrimmed -17.2 to +9.7 mV).
- Fixed by writing mult=N beside every m=N on a kit device, so each copy draws its own sample. The comparator's sigma is now 0.87 mV at slow to 1.10 mV at fast over 30 samples a corner, with a mean of 0.02 to 0.08 mV at the nominal point (`signoff sim signoff/diptrimrail.toml wake comparator -j 3 --out build/mm`, schematic).

## Rail 73 to 99 mV above vref under clock-rate load pulses (activity, tt, slow and fast)
- The sense copy's gate was tied to the driver's gate. At the end of each 9 mA pulse the sense current, and with it the tail's Iload/75, fell at once, just as the amplifier had to pull the gate down, so the gate rose faster than it fell and the rail's average drifted up. The activity bench gave +85, +99 and +73 mV at tt, slow and fast.
- Fixed by feeding the sense gate through 1 Mohm and holding it to vout with 1 pF, a 1 us filter. With the kit's xhigh_po resistor and 1 pF of MIM the averages were -12.0, -9.6 and -10.3 mV; the capacitor was later cut to 0.7 pF (see the note on the first trial after start-up). The cost is a larger undershoot on a load step at the fast corner, 143 mV against 132 mV, while the filter catches up.

## Phase margin of 54.8 degrees at 10 mA (stability, fast) and 51.7 degrees at ss, -40 C, passives low
- The output pole moves in at 10 mA and the mirror pole of the amplifier sits close behind the 16 MHz crossing, so the gate's 7.5 pF alone left too little phase with the filtered tail.
- Three ideal series resistors were tried between the gate and the plates with the 60-finger driver, each at tt, slow, fast and the crossing point. 300 ohm gave 64.6 to 67.1 degrees at 10 mA and 60.3 at the crossing; 600 ohm gave 73.4 to 76.5 and 68.3; 1 kohm gave 82 to 85 and 76.7, with a larger high-frequency gain step at the gate. 600 ohm was kept, drawn as one square of 1.41 um high_po (599 ohm at tt). With the 84-finger driver of the next note the margins are 66.0, 75.2 and 75.6 degrees at tt for 0.1, 1 and 10 mA, and no lower than 63.6 degrees at slow and fast (stability, schematic).

## Load regulation of 10.9 mV at ss, 3.135 V, 85 C and 10.5 mV at fs, 3.135 V, -40 C (loadreg, code 63)
- With 60 fingers of 20 um the driver needed its gate within 0.19 V of vdd at fs, -40 C and 10 mA. The amplifier's PMOS output then left saturation, and the loop gain at 10 mA fell to 23 dB at fs. Code 63 raises the rail, and the gate with it, by another 30 to 50 mV, so that code was the worst.
- Three driver widths were tried, each with the sense copy kept at 1/120 of it (`signoff sim crossings/crossings.toml loadreg stability driver --corner POINT --samples 0`, schematic):
  - 72 fingers: 7.5 mV at fs with 27 dB of loop gain, and at ss and 85 C the DC sweep ended in an ngspice overflow;
  - 84 fingers: 5.7 mV at fs with 30 dB, 7.5 mV at ss and 85 C;
  - 96 fingers: 4.7 and 6.8 mV, but the DC sweep at ss, -40 C with passives low jumped at 6.55 mA to a false solution with the rail at -1.1 V, under the ngspice compatibility mode that signoff sets. The same deck converges without it.
- 84 fingers were kept, with a 14 um sense finger. Both crossings are now rows of their own: fs, 3.135 V, -40 C is a corner of the configuration, and ss, 3.135 V, 85 C is the row load_regulation_hot at the slow corner.

## Rail still settling at the first trial after start-up (wake, fs, 3.135 V, -40 C)
- With a 1 us filter on the sense gate, the tail was still rising when the first trial was judged, 2 us after rst_n, and scripts/wake_measure.py put the rail 0.278 LSB from its settled value against 0.25. The rail's ramp at this corner is slow (0.36 V/us), so the sense gate lags the most when the ramp ends. The same bench with the filter's resistor shorted gave 0.002 LSB.
- Two smaller capacitors were tried (`signoff sim crossings/crossings.toml wake --corner fs_3v135_m40c --samples 0`, and the activity bench at tt, slow and fast, schematic): 0.5 pF gave 0.0017 LSB and activity averages of -11.9, -9.1 and -13.4 mV; 0.7 pF gave 0.0089 LSB and -12.8 mV at fast. 0.7 pF was kept, the larger margin on the activity row at fast.

## Undershoot, activity and first-trial residual at the hot and skewed crossings (crossings run)
- The first `make crossings` run after the filter, the 84-finger driver and the drawn core gave three misses: a 1 to 10 mA undershoot of 165 mV at ss, 3.135 V, 85 C (151 mV at ff, 3.135 V, 85 C), an activity average of -16.6 mV at ss, 3.135 V, 85 C, and a first-trial residual of 0.63, 0.67 and 4.66 LSB at ss, 3.135 V, 85 C, sf, 3.6 V, -40 C and ff, 3.6 V, 85 C with passives high (0.7 pF filter, extracted core).
- The residual was the filter again: the same wake bench with the filter's resistor shorted gave 0.004, 0.001 and 0.003 LSB. The undershoot and the activity average were not: with 0.3 pF and 0.2 pF the undershoot at ss, 3.135 V, 85 C stayed at 163 mV and the activity average went to -17.5 and -17.9 mV. Both come from a tail too small for the gate's slew at the hot, low-supply corner, where the sense device has the least Vds and carries well under its share of the load.
- Attempts, each with a 0.5 pF filter, judged with `signoff sim` on the schematic at ss, 3.135 V, 85 C, fs, 3.135 V, -40 C, ff, 3.6 V, 85 C with passives high, fast, and ss, -40 C with passives low:
  - tail gain Iload/50 (mirror 5 to 12): undershoot 137.6 mV and activity -12.6 mV at ss, 85 C, but load regulation 10.2 mV there at code 63, since the larger tail takes the amplifier's PMOS output out of saturation;
  - the same with a 320/4 amplifier mirror: load regulation 6.9 mV, but the slower mirror pole left the activity average at -14.9 mV at ss, 85 C and -14.3 mV at ff, 3.6 V, 85 C;
  - tail gain Iload/55 with a 280/4 mirror: activity -15.4 mV at ss, 85 C;
  - tail gain Iload/50 with a 280/4 mirror, kept: undershoot 138.9 mV, activity -14.8 mV and load regulation 8.2 mV at ss, 85 C; activity -14.2 mV at ff, 3.6 V, 85 C; phase margin 59.5 degrees at ss, -40 C, passives low, 10 mA. With the 0.5 pF filter and Iload/50 on the 240/4 mirror the residual was 0.003 LSB at ff, 3.6 V, 85 C and 0.005 LSB at ss, 3.135 V, 85 C.
- The activity row has under 1 mV of margin at the two hot crossings. It is the figure to watch in any later change.

## Load regulation of 16.0 mV at fs, 3.135 V, 85 C (loadreg, code 63)
- The crossings run judged the row load_regulation_hot at every point, and at the fs point taken to 85 C it gave 7.7, 7.5 and 16.0 mV at codes 0, 32 and 63 (`make crossings`, 25 December 2026, extracted core). This point is not among the seven crossings, and it is not yet understood why code 63 loses twice as much here as at ss, 3.135 V, 85 C (8.1 mV).
- The same point was printed in the runs of the attempts of the previous note (schematic): 19.6 mV with Iload/50 on a 240/4 mirror, 14.6 mV with Iload/55 on 280/4, 16.0 mV with Iload/50 on 280/4 (kept), 13.4 mV with Iload/50 on 320/4 and 11.1 mV with Iload/60 on 320/4. The last left the undershoot at ss, 3.135 V, 85 C at 152.9 mV and the activity average there at -16.2 mV, so none of these met all three rows.
- Two shorter amplifier mirrors were tried after the crossings run, at 280 um wide (`signoff sim signoff/diptrimrail.toml loadreg activity loadstep stability --schematic --corner C --samples 0`). 280/2 met this point with 9.1 mV and lifted the phase margin at ss, -40 C, passives low and 10 mA to 78 degrees, but halved the mirror's output resistance, so the loop gain fell by about 6 dB and the load regulation at fast rose to 12.1 mV. 280/3 gave 10.9 mV here and 9.4 mV at fast. The point and the fast corner pull the mirror's length in opposite directions.
- The case is kept as the row load_regulation_fs_hot at the fs crossing corner taken to 85 C and was listed in signoff/pending with its figures. A fix needs more headroom on the amplifier's output at code 63 without a slower mirror pole, for example a folded output or a trim DAC that steers current away from the diode side at high codes.
- Fixed by the steered trim DAC. Every cell now goes to the mirror's diode side or to the output side, with no fixed cell and no dump, so the mirror carries 0.70 of the tail at every code instead of up to 1.09 of it at code 63. The row gives 7.0 mV at this point and load regulation is 1.2 to 7.7 mV at the five sign-off corners (`signoff sim signoff/diptrimrail.toml loadreg --corner tt,slow,fast,fs_3v135_m40c,ss_3v135_m40c_rclow`, extracted core of the steered DAC).

## First trial before the rail settled at slow (wake, slow, extracted core)
- With the 0.5 pF filter, the tail gain of Iload/50 and the extracted core, the sign-off run put the rail 1.46 LSB from its settled value at the first trial at slow, against 0.25. The sense gate lags the driver's gate during the start-up ramp, so the tail stays small, the rail ramps at about 0.3 V/us, and rst_n is released near 1.4 V while the ramp still has 1 us to go. Only the first trial was affected (0.03 LSB at the second).
- A smaller filter capacitor fixed it (0.3 pF: 0.003 LSB at slow, schematic) but took the activity average at ss, 3.135 V, 85 C to -15.5 mV. The search now holds code 32 for 12 clocks instead of 8 before its first trial: 0.024 LSB at slow, 0.065 at tt and 0.023 at fast (`signoff sim signoff/diptrimrail.toml wake --corner C --samples 0`, extracted core), at a cost of 1 us of wake-up time (28.25 us at slow). 16 clocks gave 0.10 LSB at slow and 29.25 us.

## Transient benches eight times slower on the extracted core (sign-off run)
- Magic's flat extraction writes each unit and finger as its own transistor, 760 of them against some 40 instances in the schematic, and a wake run took over 8 minutes on the shared machine instead of about one. The whole sign-off would have passed 30 minutes.
- Fixed by scripts/merge_extracted.py, which merges parallel transistors of equal size and nets into one instance with m and mult, drops shorted dummies and keeps every wiring capacitor. The benches simulate that netlist through the configuration's extracted key, which signoff matches against the schematic. The wake run takes about a minute again.

## Model missed the load curve at fast (model bench, fitting)
- The plan's amplifier in the model, a tanh into the gate with an output conductance proportional to the tail, fitted the load curves at codes 0, 32 and 63 within 1.8 mV at tt and slow but missed by 3.6 mV at fast, 85 C, mostly between 0.1 and 1 mA, where the rail falls by 1.4, 2.5 and 4.0 mV at the three codes. The curves are the model bench's transistor runs (extracted core); the fits were trial fits in Python to those runs, before the bench fitted anything itself, and were not kept.
- A code-dependent reach of the mirror brought fast to 3.5 mV in the same trial fits. What fitted was a standing leak from the gate node, shared with the tail above a knee current, and the trim current entering through the mirror: 0.3 to 0.7 mV of fit error at the three corners (trial fits), and 0.20 to 1.04 mV between model and transistors in the model bench at the five corners (clean-clone run of .ci/run on commit ee8c69b). The knee stands in for whatever sets the light-load drop on the transistors; it was not traced to a device.

## Model bench crashed on a sweep point in the off state (model bench, tt and ss at -40 C with passives low)
- The transistor load curve at code 63 jumped at one or a few points to a rail of -0.13 to -1.1 V with the gate near 0.7 V: the DC sweep's continuation failed, the point restarted from zero and found the converter off, which a current-source load allows. The bench stopped, and a planted fault would have counted as a crash. The loadreg bench never showed it, since it reads only the sweep's two ends.
- Finer steps and a reset before each sweep did not help. More iterations a point and a smaller gmin (itl2 500, gmin 1e-15) cleared tt and ss at -40 C with passives low; slow then printed an overflow of the xhigh_po body during gmin stepping from zero, after which ngspice converged. With those options the planted fault trim_cell_units still crashed the bench in the first clean-clone run (load_63 at tt). The deck now draws the load from a source that lets go once the rail falls below a few hundred mV, sweeps each curve both ways and takes the downward point where the upward one is off, and the merged curve must be free of jumps. In the next two clean-clone runs no upward sweep went off and no overflow was printed; one downward sweep of the faulted copy went off at two points (a rail of 3.1 V and of 7 mV), which the merge did not need. Any error line, the overflow included, voids the run.

## Model's loop fit took up its own error (model bench, tt)
- With the gate capacitance, the tail gain and the bootstrapped Cgs and Cgb all fitted to the loop gain's crossing and phase margin, the bootstrapped capacitance went to its 20 pF bound and the model's load-step undershoot came out 150 mV larger than the transistors'. The model has no mirror pole, so the fit bent the output pole instead.
- The bootstrapped capacitance now keeps its drawn estimate of 1.5 pF, and only the crossing frequency at three loads is fitted. The model's phase margin then reads 3 to 42 degrees high, and it is not used for stability (review case M3).

## A mirror pole in the model cost the load-pulse agreement (model bench, five corners)
- Without a pole for the amplifier's PMOS mirror, the model's phase margin reads high by up to 42 degrees at 10 mA. Two poles were tried, each fitted with the gate capacitance and the tail gain to the crossing frequency and phase margin at 0.1, 1 and 10 mA (`signoff sim signoff/diptrimrail.toml model -j 3`, 25 December 2026, extracted core):
  - a fixed time constant: phase margin within -5.9 to +13 degrees and undershoot within -3 to +6 mV, but the mean shift under clock-rate pulses moved to -4.0 and -4.7 mV from the transistors' at slow and at ss, -40 C with passives low, against the row's 5 mV, and the overshoot at fs, 3.135 V, -40 C to 31.6 mV above;
  - the mirror's diode node with its exponential law and a fitted capacitance, so that the pole moves with current: margin within -10 to +18 degrees, but undershoot 14 to 21 mV above and the pulse shift 7.3 mV off at ss, -40 C with passives low.
- The model is kept without the pole (pulse shift within -2.3 to +1.9 mV), since the long load record is what it is for, and stability is judged on the transistors only.

## Load-regulation sweep lost its way at slow and 85 C (loadreg, steered DAC)
- With the steered DAC the DC sweep at ss, 3.135 V, 85 C printed an overflow of the sense filter's xhigh_po body during gmin stepping at its first point, which voids the run. Source stepping alone cleared it, but then continuation failed at some 90 points of a sweep, each restarting from zero, and at tt, 85 C with a 96-finger driver trial the code-63 sweep ended on a false solution with the gate at 4.1 V.
- Fixed by reading each load from a transient started at one operating point found by source stepping: 0.1 mA, then 10 mA from 6 us, each level averaged once settled. The figures agree with the sweep's to 0.01 mV where the sweep converged. The bench prints no figure when a level is more than 100 mV from vref. The stability, load-step and held-code pulse benches find their operating point the same way and make the same check.

## Rail average moves with the code under clock-rate load pulses (pulses, codes 0 and 63), open
- The new held-code pulse bench puts 9 mA pulses of 50 ns on the loop at each 4 MHz clock from 1 mA and compares the rail's average with its level before the pulses. At code 32 the shift is -3.3 to -5.4 mV; at code 0 it is -15.9 to -23.0 mV and at code 63 +17.5 to +28.2 mV over the five sign-off corners (`signoff sim signoff/diptrimrail.toml pulses --corner tt,slow,fast,fs_3v135_m40c,ss_3v135_m40c_rclow`, extracted core), against 15 mV.
- The cause is the trim itself. At balance the DAC puts (2 code - 63) units, up to 0.39 of the tail, on the gate node, so while the pair is driven past its linear range the gate is pulled up by the tail plus that current and pulled down by the tail less it. Each pulse dips the rail by 150 to 230 mV, so the loop slews for much of every period and the average follows the slew ratio. The former DAC had the same net current at every code, so this is not new; no bench held a code other than 32 before.
- Three attempts, each at tt, fast and ss, 3.135 V, -40 C with passives low, codes 0 and 63 (schematic, against -21.0/+16.0, -24.6/+18.9 and -17.9/+24.4 mV before):
  - tail gain Iload/37 (sense mirror 5 to 16): -19.3/+17.8, -22.7/+20.3 and -16.5/+29.1 mV;
  - sense filter of 0.25 pF: -21.5/+14.5, -25.7/+15.9 and -18.5/+24.2 mV;
  - tail gain Iload/60 (5 to 10): -21.8/+14.6, -25.8/+17.2 and -18.6/+21.2 mV.
- A larger tail shortens the slew at code 0 but lengthens the overshoot at code 63, and the filter moves both together, so no tuning of the tail meets both ends. The row activity_codes stays in signoff/pending. The fix is a pull-up on the gate that does not come from the tail, so that the trim current is a small part of the slew.

## Undershoot at code 0: 149.9 mV at fast, 171.8 mV at ss, 3.135 V, 85 C (loadstep), open
- At code 0 the gate's pull-up during the step is the tail less 0.39 of it, so the 1 to 10 mA undershoot at fast is 149.93 mV against 123.2 mV at code 32 (extracted core, `signoff sim signoff/diptrimrail.toml loadstep --corner fast`). The row load_step_undershoot_codes is met there with 0.07 mV to spare. The crossings run after the steered DAC found code 0 missed at three points: 171.8 mV at ss, 3.135 V, 85 C, 158.8 mV at ff, 3.135 V, 85 C and 156.4 mV at ff, 3.6 V, 85 C with passives high (`make crossings`, 25 December 2026, extracted core). The first two are now the rows load_step_undershoot_codes_hot and load_step_undershoot_codes_low_supply. The third needs a corner of its own, which would add a sixth corner to every row of CI; it is the same case and stays recorded in doc/crossings.md.
- Three changes were tried at code 0 (schematic, where the base gives 147.3 mV at fast, 170.4 mV at ss, 3.135 V, 85 C and 157.1 mV at ff, 3.135 V, 85 C):
  - tail gain Iload/43 (sense mirror 5 to 14): 136.4, 161.0 and 145.7 mV, but load regulation rose to 9.0 mV at fast and 8.5 mV at fs, 3.135 V, 85 C;
  - a 96-finger driver with a 16 um sense finger: 147.6 mV at fast;
  - a sense filter of 0.25 pF: 146.2, 169.5 and 155.3 mV.
- None was kept, and the two rows stay in signoff/pending. The fix is the same gate pull-up as in the previous note, which does not come from the tail.

## Residual not measured at fs, 3.135 V, -40 C and 10 mA (wake)
- scripts/wake_measure.py reads the rail three times, 4 clocks apart, before each strobe and extrapolates a geometric settle. At fs, 3.135 V, -40 C and 10 mA the rail rose by 0.1 mV and fell back over the 2 us before the first trial while the tail settled, so the second move was 3.8 times the first and the script printed no residual.
- The script now takes the three points again 2 clocks apart when the 4-clock moves do not settle, and counts a move as settling only when the ratio of two moves is below 0.95, so a steady slew still fails. The residual there is 0.071 LSB; the other 19 wake records of that run gave the same figures as before. A test with a slow hump before the first strobe holds the new case.

## Model bench voided at slow by the sense resistor's overflow (model bench, steered DAC)
- With the steered DAC the model bench's DC load sweeps at slow printed an overflow of the sense filter's xhigh_po body during gmin stepping at a point where continuation failed, which voids the run (`signoff sim signoff/diptrimrail.toml model --corner slow`, extracted core). Under the hs compatibility mode that signoff sets for the kit, about 250 points of the bench's sweeps restart from zero; the same deck run without that mode restarts about 10.
- Tried: source stepping alone (11 points lost in both sweep directions at slow, and the load-curve fit at tt moved from 0.33 to 0.77 mV), a 1 Tohm shunt on every node (slow cleared, 21 points lost at tt), more iterations a point and finer steps (no fewer restarts).
- Fixed by taking the load curves from a transient: an exponential ramp of the load from 0.1 to 10 mA over 400 us and back, read at the sweep's points, with the two halves averaged to cancel the loop's lag. At slow and tt the averaged curve lies within 0.05 mV of the DC sweep's converged points, and each curve takes about 2 s. The vdd sweep stays a DC sweep run both ways.
