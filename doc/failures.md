# Design failures

Each note gives the case that failed, its cause and the fix. Figures are from the schematic, run with `signoff sim signoff/diptrimrail.toml BENCH --corner CORNER` on the files of that moment.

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
