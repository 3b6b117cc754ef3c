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
- With the gate boost the shift is -11.2 to +18.3 mV over the five corners at codes 0 and 63 from 1 mA, so code 0 is inside the limit and code 63 still misses at fast (sign-off run of 25 December 2026 with the boost, extracted core). The kick is spent after the first pulse of a train, so it adds to the slew of the first pulse only. The row stays in signoff/pending.

## Undershoot at code 0: 149.9 mV at fast, 171.8 mV at ss, 3.135 V, 85 C (loadstep)
- At code 0 the gate's pull-up during the step is the tail less 0.39 of it, so the 1 to 10 mA undershoot at fast is 149.93 mV against 123.2 mV at code 32 (extracted core, `signoff sim signoff/diptrimrail.toml loadstep --corner fast`). The row load_step_undershoot_codes is met there with 0.07 mV to spare. The crossings run after the steered DAC found code 0 missed at three points: 171.8 mV at ss, 3.135 V, 85 C, 158.8 mV at ff, 3.135 V, 85 C and 156.4 mV at ff, 3.6 V, 85 C with passives high (`make crossings`, 25 December 2026, extracted core). The first two are now the rows load_step_undershoot_codes_hot and load_step_undershoot_codes_low_supply. The third needs a corner of its own, which would add a sixth corner to every row of CI; it is the same case and stays recorded in doc/crossings.md.
- Three changes were tried at code 0 (schematic, where the base gives 147.3 mV at fast, 170.4 mV at ss, 3.135 V, 85 C and 157.1 mV at ff, 3.135 V, 85 C):
  - tail gain Iload/43 (sense mirror 5 to 14): 136.4, 161.0 and 145.7 mV, but load regulation rose to 9.0 mV at fast and 8.5 mV at fs, 3.135 V, 85 C;
  - a 96-finger driver with a 16 um sense finger: 147.6 mV at fast;
  - a sense filter of 0.25 pF: 146.2, 169.5 and 155.3 mV.
- None was kept, and the two rows stay in signoff/pending. The fix is the same gate pull-up as in the previous note, which does not come from the tail.
- The gate boost closed both rows: 86.7 mV at ss, 3.135 V, 85 C and 84.3 mV at ff, 3.135 V, 85 C at code 0 (sign-off run of 25 December 2026 with the first boost, extracted core). They left signoff/pending.

## Residual not measured at fs, 3.135 V, -40 C and 10 mA (wake)
- scripts/wake_measure.py reads the rail three times, 4 clocks apart, before each strobe and extrapolates a geometric settle. At fs, 3.135 V, -40 C and 10 mA the rail rose by 0.1 mV and fell back over the 2 us before the first trial while the tail settled, so the second move was 3.8 times the first and the script printed no residual.
- The script now takes the three points again 2 clocks apart when the 4-clock moves do not settle, and counts a move as settling only when the ratio of two moves is below 0.95, so a steady slew still fails. The residual there is 0.071 LSB; the other 19 wake records of that run gave the same figures as before. A test with a slow hump before the first strobe holds the new case.

## Model bench voided at slow by the sense resistor's overflow (model bench, steered DAC)
- With the steered DAC the model bench's DC load sweeps at slow printed an overflow of the sense filter's xhigh_po body during gmin stepping at a point where continuation failed, which voids the run (`signoff sim signoff/diptrimrail.toml model --corner slow`, extracted core). Under the hs compatibility mode that signoff sets for the kit, about 250 points of the bench's sweeps restart from zero; the same deck run without that mode restarts about 10.
- Tried: source stepping alone (11 points lost in both sweep directions at slow, and the load-curve fit at tt moved from 0.33 to 0.77 mV), a 1 Tohm shunt on every node (slow cleared, 21 points lost at tt), more iterations a point and finer steps (no fewer restarts).
- Fixed by taking the load curves from a transient: an exponential ramp of the load from 0.1 to 10 mA over 400 us and back, read at the sweep's points, with the two halves averaged to cancel the loop's lag. At slow and tt the averaged curve lies within 0.05 mV of the DC sweep's converged points, and each curve takes about 2 s. The vdd sweep stays a DC sweep run both ways.

## Gate boosts that pumped the rail under clock-rate pulses (loadstep and pulses, from 0.1 and 1 mA)
- Before the boost, the step from 0.1 to 10 mA dipped the rail 258 to 412 mV at the five corners and at 85 C. Each circuit below was run on loadstep from 0.1 and 1 mA and on pulses from 0.1 and 1 mA, at the five sign-off corners and codes 0, 32 and 63 (scratch copies of the sign-off decks, extracted core, 25 December 2026).
- A comparator against an AC-coupled copy of vref, rectified into the tail's diode (ntail): the tail's boost reached the gate through the mirror's own lag, the loop went into limit cycles after the release, recovery took 20 us and the pulse shift was -107 to +47 mV.
- A one-sided pull-up of 40 to 300 uA from vdd onto the gate, switched by a comparator against vref or against a filtered vout: the steps were met, but under pulses the rail ratcheted up by +115 to +1173 mV. Once the rail rises, the sense device's drain (vdd less one Vsg) sits near vout and it loses its Vds, so the tail falls to its floor and the amplifier cannot pull back the charge that each pulse adds.
- A 10 pF reservoir from vdd, recharged at 5 uA and dumped onto the gate by the comparator: steps up to 157 mV, pulse shift +44 to +639 mV, for the same reason.
- The reservoir with a 4 uA pull-down switched on overshoot: code 32 within 3 mV, but codes 0 and 63 up to +46 mV from 0.1 mA and +6 to +39 mV from 1 mA. It is a balance of two currents that moves with code and corner, so it was not kept.
- Kept: a kick through a capacitor, which returns every charge it gives (README, gate boost). Within it, a threshold ratio of 2 fired at balance (undershoot 260 mV), ratios of 4 and 5 fired late at 85 C (170 to 182 mV at ss, 3.135 V), and a 4 uA return chattered at slow and code 0 (recovery 20 us). Ratio 5:2 with a 10 uA return met the step rows from 0.1 mA at every corner; its return was changed afterwards (cycles of firings, below).

## Trim search upset by the gate boost at 0.1 mA (wake, slow at 85 C and ss, -40 C)
- With the boost armed by en, a trial code that put the rail more than the boost's threshold below vref fired the kick, and the 10 uA return pulled the gate back down against a tail of about 3 uA. The rail cycled between about 1.74 and 1.80 V from 8 to 13 us at tt and 0.1 mA, trim_residual_hot read 10.6 LSB at slow and 85 C, and the residual could not be read at ss, 3.135 V, -40 C with passives low (sign-off run of 25 December 2026, extracted core).
- The boost is now armed by ready through an up-shifter of its own, and held off with its kick plate at 0 V through start-up and the search. trim_residual_hot is 0.040 LSB and trim_residual 0.028 LSB at ss, -40 C (`signoff sim signoff/diptrimrail.toml wake --corner slow,ss_3v135_m40c_rclow,fast --samples 0`, extracted core).

## Wake-up slowed by the unarmed kick plate (wake, slow)
- Held at 0 V until ready, the 1.5 pF kick plate loads the driver's gate through the start-up ramp, so the wake-up took 29.25 us at slow and 1 mA and 29.5 us at 0.1 mA, against 28.0 us with the boost taken out of dtr_top (`signoff sim signoff/diptrimrail.toml wake --corner slow --samples 0`, extracted core).
- The tail boost of dtr_railgood until rst_n is raised from 4 to 8 uA. The wake-up is then 26.5 us at slow at 0.1, 1 and 10 mA and 25.5 us at tt (same command at slow and tt).

## Cycles of firings after a burst at light load (blip, ss, 3.135 V, -40 C)
- The design review of the boost found that a 10 uA return from ibias exceeds what the amplifier can source near the threshold at light load (about 0.42 of a 3 uA tail), so a firing could set off further firings. One pulse and the step from 0.1 mA did not show it (recovery at most 1.61 us over 30 samples each at tt, slow and fast). A burst did: after 20 pulses of 50 ns at the clock rate from 0.1 mA the kick fired again and again for some 20 us, with the rail between 1.748 and 1.823 V at ss, 3.135 V, -40 C with passives low, and at tt and slow at code 0 or 32 in a scratch copy of the loadstep deck (row blip_settle, 48.3 mV against 15 mV, `signoff sim signoff/diptrimrail.toml blip --corner ss_3v135_m40c_rclow,tt,fast` with the 10 uA return, extracted core).
- Tried first (scratch copies of the sign-off decks, extracted core, 25 December 2026):
  - a return of a 10th or 16th of the tail, mirrored from ntail straight onto k: the kick fired on the sag after the release and its charge left at a third of a uA while the rail sat 7 to 12 mV low, so recovery took 5.6 to 13 us;
  - a drain above vref with a return of a 32nd of the tail from the same mirror: the plate stayed charged at light load from the bench's start, so a later step found no kick (339.6 mV at slow, 85 C and code 0);
  - a wider pair (8/1 um units) and mirror (4/2 um) to cut the threshold's spread from 6.05 to 3.55 mV sigma at tt: the slower comparator and lower threshold let the sag after a release set off the cycle at tt (recovery not reached in 20 us);
  - a kick limited to 50 or 100 uA from a PMOS mirror, with a return of a 10th or 16th of the tail: undershoot 148 to 156 mV at fast, or recovery 7 to 12 us;
  - a return of a 32nd of the tail from five units on ntail straight onto k: no cycles, but the device's triode resistance at rest, about 28 kohm at 10 mA, put the plate's RC near the loop's crossing, and the phase margin fell to 60.2 degrees at ss, -40 C with passives low (9.4 % to spare).
- Kept: a return of a 32nd of the tail through a PMOS mirror into a 20/1 um diode and an equal device on k, in weak inversion, so that at rest it holds the plate through a few kohm (phase margin 61.8 degrees there), with a second comparator that drains the plate once the rail is 51 to 80 mV above vref. Without the drain the slow return left the kick's charge on the gate after a short pulse and the rail rose by up to 355 mV after it; with it, at most 167 mV (blip, scratch runs). The return's figures after the change are in the README.

## Rail average low under clock-rate pulses from 0.1 mA (pulses and activity), open
- Under 9.9 mA pulses of 50 ns at each 4 MHz clock from 0.1 mA the rail's average sits -7.0 to -45.8 mV from its level before the pulses over the five corners and codes 0, 32 and 63 (pulses, sign-off run of 25 December 2026, extracted core), and -1.1 to -29.8 mV after a wake at 0.1 mA (activity), against 15 mV. Each pulse dips the rail by 250 to 363 mV, because between pulses the gate falls back toward its 0.1 mA level and the kick, once spent, needs about 0.44 us at 10 uA to return, longer than the 250 ns period. The pair is driven past its linear range for much of each pulse, so the loop integrates less than the dip's area and settles low.
- Attempts, at tt and codes 0, 32 and 63 unless named (scratch copies of the sign-off decks, extracted core): the boosts of the two notes above (one-sided pull-ups: +44 to +1173 mV, a ratchet upward; reservoir with a limited pull-down: up to +46 mV at codes 0 and 63); the kept kick, -38.1, -28.9 and -9.8 mV; a return of a tenth of the tail, -45.0, -32.5 and -5.8 mV; a drain above vref with a slow return, -33.9, -16.4 and -1.0 mV but -47.1 mV at fast and code 0; a kick limited to 100 uA, -45.5 and -32.6 mV at codes 0 and 32.
- The rows activity_codes_light and activity_mean_light stay in signoff/pending.

## Recovery after the release to 0.1 mA at code 0 (loadstep, fast and ss, -40 C), open
- With the slow return, the sag after the release from 10 to 0.1 mA at code 0 reaches the dip threshold at fast (-73 mV against 65.5 mV) and at ss, 3.135 V, -40 C with passives low, the kick fires, and the rail overshoots too little for the drain. The plate then empties through the return over some 10 us, with the rail 9.7 mV below its final level at fast, so recovery reads 6.19 us at fast and 5.35 us at ss, -40 C against 5 us (sign-off run of 25 December 2026 with the drain and the slow return, extracted core).
- Attempts (scratch copies of the sign-off decks, extracted core): the 10 uA return met recovery (1.8 us) but set off cycles of firings after bursts (48.3 mV on blip_settle); returns of a 10th and a 16th of the tail straight from ntail took 5.6 to 13 us; a 64th of the tail halved the droop but took 5.62 us at ss, -40 C and code 0, with the phase margin down to 60.5 degrees.
- The row load_step_recovery_light stays in signoff/pending. A return that stops while the rail is below vref by more than a few mV, or a drain threshold tied to the kick's own charge, are the next candidates.

## Trim range up with 6.3 % to spare (trimdac, ss, 3.135 V, -40 C with passives low)
- The range up is 32.96 mV against at least 31 mV at ss, 3.135 V, -40 C with passives low, and 32.96 mV at slow (sign-off run of 25 December 2026 with the gate boost, extracted core). The LSB is proportional to absolute temperature, 1.08 mV at -40 C, so the 31 codes above the no-correction code reach about 33 mV there. The range does not depend on the gate boost.
- Widening it needs a larger share of the tail per code, which changes the drawn DAC cells of dtr_core. No attempt was made in this change; the row is met, and the margin is listed in the README.

## Rail average at code 0 under clock-rate pulses with 3.9 % to spare (pulses, crossings)
- With the gate boost, activity_codes is met at every sign-off corner (-14.19 mV at fast, code 0) and at every crossing point, where the worst is -14.41 mV at ff, 3.135 V, 85 C and code 0 (crossings run of 25 December 2026 with the gate boost, extracted core). The cause of the shift is the one in the note on the rail average moving with the code. No further attempt was made in this change.
