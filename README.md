# diptrimrail

diptrimrail is an on-chip converter from the 3.3 V supply to the 1.8 V core rail of a microcontroller, on SKY130 with 5 V devices only. An NMOS source follower drives the rail into 200 pF of MIM, so the output stage has no Miller capacitor and its phase margin holds from 0.1 to 10 mA. A single-stage error amplifier in weak inversion sets the follower's gate, and a sense copy of the driver adds a current proportional to load to the amplifier's tail. At every wake-up, logic running on the new rail trims the amplifier's offset with a 6-bit successive-approximation search, judged by a StrongARM comparator behind a preamplifier.

The technique that sets it apart is the trim DAC. Its cells are mirrored from the same tail diode as the input pair, so each LSB is a fixed share of the tail. With the pair in weak inversion the correction in volts is 2 n UT times that share, which holds while the adaptive tail moves with load.

## Adaptive bias

The amplifier's tail is a standing 1.5 uA plus a share of the load current. A sense copy of the driver, one 14 um finger beside the driver's 84 fingers of 20 um with its body on vout in deep n-well as the driver's, carries 1/120 of the load, and a PMOS mirror of 5 to 12 feeds it into the tail diode, so the tail gains Iload/50 (200 uA at 10 mA) when the sense device has the driver's Vds. Its drain sits a PMOS Vsg below vdd, so at 3.135 V it has less Vds than the driver and carries less than its share; the mirror ratio was chosen for the hot, low-supply crossings, where that loss costs the most. The trim DAC's cells mirror the same tail diode, so each trim step stays a fixed share of the tail at every load.

The sense copy's gate is not tied to the driver's gate. It is fed through 1 Mohm of high-resistance poly (500 squares of 0.35 um xhigh_po) and held to vout by 0.5 pF of MIM, so the sense device sees the driver's gate-to-source voltage low-passed with a 0.5 us time constant, two periods of the 4 MHz clock. The tail therefore follows the load's average, not its instantaneous value. With the gate tied directly, as first built, each release of a clock-rate load pulse took the tail away just when the amplifier had to pull the gate down, so the gate rose faster than it fell and the rail's average under 1 to 10 mA pulses sat 73 to 99 mV above vref (benches/activity.sp, schematic, tt, slow and fast). With the filter the rail's average under the same pulses sits 9.6 to 12.0 mV below vref (same bench, schematic with the kit's resistor and capacitor, `signoff sim signoff/diptrimrail.toml activity --corner C --samples 0` at tt, slow and fast). The rest of that error comes from the input pair's tanh limit on the 200 mV dip of each pulse.

What it costs: after a step up in load the tail's boost arrives over about 0.5 us, so the start of the undershoot is met by the tail as it stood before the step, and the 1 to 10 mA undershoot grows from 132 to 143 mV at the fast corner (loadstep bench, schematic). At DC the filter carries no current, so the tail, the trim step and the trimmed output are as before. The search runs at a held load, long after the filter has settled.

## Gate compensation

The driver's gate is loaded by 7.5 pF of MIM, which sets the loop's dominant pole at the amplifier's output. The plates hang from the gate through 600 ohm of p+ poly (one square of 1.41 um high_po), which puts a zero near 35 MHz and lifts the phase at the loop's crossing when the output pole moves in at 10 mA. Without it the phase margin at 10 mA fell to 54.8 degrees at the fast corner and to 51.7 degrees at ss, -40 C with passives low (stability bench, schematic). At DC the resistor carries no current, so the gate's operating point is unchanged.

## Block diagram

```
 vdd ─────┬────────────────────────────┬──────────────────────────┐
          │                            │                          │ drain
 vref ─┬─►│ dtr_amp     out ───── gate ┼── dtr_sink ──────────────► dtr_driver ──┬── vout ──► core domain
       │  │  tail ◄── ntail ◄──────────┤   dtr_replica (sense NMOS on gate)      │    200 pF MIM + load
       │  │  dref, out ◄────────────── dtr_trimdac ◄── c[5:0], cb[5:0]           │
       │  └─ dtr_core (amplifier, replica, trim DAC) ─┘                           │
       └──► dtr_comparator ◄──────────────────────────────────────────────────────┤
              │ dec_hv       ▲ cmpclk_hv, search_hv                               │ supply
              ▼              │                                                    ▼
          dtr_lsdown     dtr_lsup x 8 ◄── code, cmp_clk, search ── dtr_trim (SystemVerilog, d_cosim)
              └──────────────────────────────► cmp ─────────────────►  ▲ clk_lv, rst_n
 en, clk (3.3 V) ──► dtr_lsdown (clk), dtr_railgood (en, vout, gate) ───┘
```

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.135 to 3.6 V | analog blocks and the 3.3 V side of the shifters |
| vss | ground | 0 V | |
| vout | output | 1.8 V | regulated rail; also supplies dtr_trim and the low side of the shifters |
| vref | input | 1.8 V | reference, gates only |
| ibias | input | 1 uA | bias current into a diode-connected NMOS |
| en | input | 3.3 V | high to run, low for power-down |
| clk | input | 3.3 V | 4 MHz |
| ready | output | vout | high once the trim search has ended |

## Layout

dtr_core (the amplifier, the replica loop and the trim DAC) is drawn by layout/dtr_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/dtr_core.gds. The drawing follows the core's matching needs:

- The input pair is common-centroid (ABBA over BAAB) with dummies at the row ends. Each 30 um finger is drawn as two of 15 um, so no point of the diffusion lies more than 15 um from a tap.
- The tail, the tail diode and the trim cells form one array of 509 units of 1 x 2 um in 15 rows. Each cell is point-symmetric about the array's centre, the odd fixed cell of 63 included, and dummies surround the array.
- The PMOS mirror is interleaved (ABBAAB over BAABBA) with dummies.
- The sense copy of the driver sits in its own deep n-well with its p-well on vout. The filter's xhigh_po resistor is one straight device of 175 um.

The core measures 154.2 x 261.0 um (40410 um2). doc/dtr_core.png shows it. `signoff run signoff/dtr_core.toml` checks DRC, LVS and the phase margin with the extracted core in its loop, and ends in SIGNOFF PASS. In signoff/diptrimrail.toml dtr_core is listed with its layout, so every row whose bench includes the core simulates its extraction (parasitics "c"), while the driver, the sink, the comparator, the shifters and the rail-good detector stay schematic with estimated wire loads.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run signoff/diptrimrail.toml` in the clean-clone run of `.ci/run` on 24 December 2026, and names the bench and the point where the worst value occurred. Mismatch rows use the kit's mismatch models with signoff's fixed seeds.

| row | limit | worst figure | bench and point |
|---|---|---|---|
| trimmed output, tt | within 15 mV | -0.86 mV | wake, tt |
| trimmed output, every corner | within 15 mV | -0.86 mV | wake, tt (slow -0.79, fast 0.02) |
| trimmed output, corners with mismatch | within 15 mV | -5.31 mV | wake, slow sample 6 (10 samples a corner) |
| trimmed output, stretch | within 8 mV | -5.31 mV | wake, slow sample 6 |
| untrimmed output, reported | | -17.2 to 9.7 mV | wake, 30 mismatch samples |
| wake-up time | at most 30 us | 25.25 us | wake, slow |
| trim range up / down | at least 31 mV | 32.1 / 34.6 mV | trimdac, slow |
| trim step, reported | | 1.06 to 1.62 mV | trimdac, slow to fast |
| load regulation, 0.1 to 10 mA | at most 10 mV | 5.94 mV | loadreg, fast |
| phase margin, 0.1 to 10 mA | at least 55 degrees | 55.3 degrees | stability, fast, 10 mA |
| load-step undershoot | at most 150 mV | 131.9 mV | loadstep, fast |
| load-step overshoot | at most 150 mV | 109.6 mV | loadstep, fast |
| load-step recovery | at most 5 us | 0.33 us | loadstep, slow |
| supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 41.2 dB | psrr, slow |
| replica start-up, code held | at most 30 us | 4.85 us | startup, slow, 0.1 mA |
| quiescent current at 0.1 mA | at most 60 uA | 14.5 uA | quiescent, tt |
| power-down current | at most 2 uA | 1.09 uA | powerdown, fast (1 uA of it is the bench's bias current) |
| amplifier reach | at most 150 mV | 104.5 mV | amp, fast |
| driver headroom | at least 0 mV | 88.5 mV | driver, slow |
| comparator offset sigma | at most 2.5 mV | 1.13 mV | comparator, fast, 30 samples |

Rows of our own, from the design review:

| row | limit | worst figure | bench and point |
|---|---|---|---|
| strobes per search | exactly 6 | 6 | wake, every corner |
| rail residual at each strobe | at most 0.25 LSB | 0.003 LSB | wake, tt |
| comparator mean offset | within 1 mV | 0.089 mV | comparator, fast |
| trimmed output after a supply ramp with en high | within 15 mV | -0.86 mV | powerup, tt |
| power-down current after a search cut short at 10 mA | at most 2 uA | 1.13 uA | powercut, fast |
| rst_n release, supply minus gate | 100 to 220 mV | 111.7 to 160.9 mV | railgood, slow to fast |

Against the plan's budgets, which are design targets and not limits, the same run misses six. The loop's DC gain is 37.7 to 44.6 dB against at least 46 dB (dc_gain_db printed by the stability bench, lowest at slow and 10 mA; no row holds it), and with it the load regulation is 5.94 mV at fast (3.37 at tt, 2.96 at slow) against 3 mV. The load-step overshoot is 109.6 mV against 60 mV and the undershoot 131.9 mV against 120 mV, both at fast. The power-down current is 1.09 uA against 1 uA, with the bench's 1 uA bias counted in it. The gate carries 7.5 pF of MIM where the plan had 5 pF. The four of these figures that have a limit of the specification meet it.

The model, the logic bench and reset test, the flow, the drawn core and the datasheet are not built yet. Their rows are not measured and stand in signoff/pending, so a whole run ends in SIGNOFF OPEN, not SIGNOFF PASS.

The gate node carries 7.5 pF of MIM. At tt and 0.1 mA the driver's Cgs plus Cgb is 0.97 pF (ngspice operating point of the stability bench); it is bootstrapped by vout and does not integrate the amplifier's current. The driver's Cgd overlap was not read separately.

Plots from `make plots` (schematic, tt): doc/wake.png shows the wake-up and the six trials, doc/loadstep.png the 1 to 10 mA step and its release.

## Use

Two commands do all the set-up on a fresh machine of this kind:

```
python3 -m pip install -r requirements.txt && make wake    # the main job: wake-up and trim at tt
bash .ci/run                                               # the tests and the whole sign-off
```

On a clean clone with HOME unset, `bash .ci/run` took 6 min 7 s of wall time on this 8-core machine, in the last run of 24 December 2026; it ended in SIGNOFF OPEN with 33 of 39 rows met and the other six in signoff/pending.

`make wake` compiles dtr_trim for Icarus and runs the wake bench at tt, which prints the trimmed error (error_mv) and the search figures. `make test` runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. `make plots` redraws the two plots.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus's ivlng shim, Icarus Verilog, and Python 3 with numpy and pytest (matplotlib for the plots). The SKY130 kit is read from `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; dtr_core and dtr_top compose them, dtr_logic wraps the co-simulated logic |
| benches/ | one ngspice deck for each bench; benches/inc holds the shared stimulus |
| rtl/ | dtr_trim.sv, the trim search |
| scripts/ | wake_measure.py (figures from the wake record), plot_curves.py |
| signoff/ | diptrimrail.toml, the locked limits copy, pending |
| doc/ | design review table, design failure notes, plots |
| tests/ | pytest for wake_measure.py, with hand-written cases in tests/cases |
