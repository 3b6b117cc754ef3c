# diptrimrail

diptrimrail is an on-chip converter from the 3.3 V supply to the 1.8 V core rail of a microcontroller, on SKY130 with 5 V devices only. An NMOS source follower drives the rail into 200 pF of MIM, so the output stage has no Miller capacitor and its phase margin holds from 0.1 to 10 mA. A single-stage error amplifier in weak inversion sets the follower's gate, and a sense copy of the driver adds a current proportional to load to the amplifier's tail. At every wake-up, logic running on the new rail trims the amplifier's offset with a 6-bit successive-approximation search, judged by a StrongARM comparator behind a preamplifier.

The technique that sets it apart is the trim DAC. Its cells are mirrored from the same tail diode as the input pair, so each LSB is a fixed share of the tail. With the pair in weak inversion the correction in volts is 2 n UT times that share, which holds while the adaptive tail moves with load.

## Block diagram

```
 vdd ─────┬────────────────────────────┬──────────────────────────┐
          │                            │                          │ drain
 vref ─┬─►│ dtr_amp     out ───── gate ┼── dtr_sink ──────────────► dtr_driver ──┬── vout ──► core domain
       │  │  tail ◄── ntail ◄──────────┤   dtr_replica (sense, filtered gate)    │    200 pF MIM + load
       │  │  dref, out ◄────────────── dtr_trimdac ◄── c[5:0], cb[5:0]           │
       │  └─ dtr_core (amplifier, replica, trim DAC) ─┘                           │
       ├──► dtr_boost ──► gate (kick plate)  ◄── vout, ntail, ready (dtr_lsup) ───┤
       └──► dtr_comparator ◄──────────────────────────────────────────────────────┤
              │ dec_hv       ▲ cmpclk_hv, search_hv                               │ supply
              ▼              │                                                    ▼
          dtr_lsdown     dtr_lsup x 9 ◄── code, cmp_clk, search, ready ─ dtr_trim (SystemVerilog, d_cosim)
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
| en | input | 3.3 V | high to run, low for power-down (vout is left floating) |
| clk | input | 3.3 V | 4 MHz |
| ready | output | vout | high once the trim search has ended |

## Use

Two commands do all the set-up on a fresh machine of this kind:

```
python3 -m pip install -r requirements.txt && make wake    # the main job: wake-up and trim at tt
bash .ci/run                                               # the tests and the whole sign-off
```

`make wake` draws and extracts dtr_core, compiles dtr_trim for Icarus and the model for OpenVAF, and runs the nominal wake bench at tt alone, with no mismatch samples; it prints the trimmed error (error_mv) and the search figures. `make unit` runs the unit tests of the scripts and the model's fitting code alone, in a few seconds. `bash .ci/run` installs what it uses and runs `make test`: the unit tests, signoff/pending, and `signoff run` on every configuration in signoff/.

On a clean clone with an empty HOME, `bash .ci/run` took 15 min 18 s of wall time on this 8-core machine, on commit 3d38c5e (25 December 2026; 15 min 44 s on 12034e8). signoff/dtr_core.toml ended in SIGNOFF PASS, and signoff/diptrimrail.toml in SIGNOFF OPEN with 67 of 70 rows met, all four planted faults caught, and the three rows of signoff/pending unmet. On 12034e8 its values matched the sign-off run behind the results below to the last digit. On 3d38c5e, where the held-code benches take their trimmed offset from one include through a 0 V source, 39 of 814 values moved, by at most 0.2 mV (activity_codes at ss, -40 C with passives low and code 0, -10.60 to -10.80 mV), and no worst figure quoted here changed at the digits shown. `make wake` took 1 min 20 s on the same clone.

Other targets: `make mismatch` runs the wake and comparator benches with the configuration's mismatch samples at every corner. `make layout` draws dtr_core into build/layout/, and `make extracted` extracts it and merges its parallel transistors for the benches. `make pair` prints the input pair's operating point at the five corners from the schematic. `make crossings` runs every bench once at the crossing points and rewrites doc/crossings.md; it is not part of CI. `make plots` redraws the plots. `make model` compiles the Verilog-A model and `make flow` runs the stock flow on dtr_trim. `make datasheet` runs the wake, loadstep, activity, psrr, model and stability benches at tt into build/datasheet, redraws the curves, and writes doc/datasheet.md from the last whole sign-off run's values (build/signoff/diptrimrail/spec/values.csv), which it names by date.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus's ivlng shim, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD with the flow scripts in `$FLOW_HOME`, and Python 3 with numpy, scipy and pytest (matplotlib for the plots, and the klayout module in `$PYTHON_EXE` for the layout plot). The SKY130 kit is read from `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

## Trim DAC

The trim DAC has six binary cells of 32, 16, 8, 4, 2 and 1 units. A unit is the same 1 x 2 um NMOS as the 160 units of the tail and of the tail diode, so it carries u = T/160 of the tail T. Each cell is steered by its bit: high to the mirror's diode side of the pair (dref, which raises vout), low to the output side (the gate node). No cell is dumped, and there is no fixed cell. The pair's imbalance is then (2 code - 63) u, so codes 31 and 32 straddle zero and one LSB is 2u = T/80: 1.08 mV at slow, 1.36 mV at tt and 1.61 mV at fast (trimdac bench, sign-off run of 25 December 2026 on commit a496258, extracted core), proportional to absolute temperature.

At balance the PMOS mirror carries 0.5 T + 31.5 u, about 0.70 T, at every code, so its headroom and its pole do not move with the code. The DAC draws 63 units, 0.39 T. The former DAC dumped the unused code cells to vdd and kept a fixed cell of 63 units on the output side, so its mirror carried up to 1.09 T at code 63 and it drew 1.18 T; at fs, 3.135 V, 85 C its load regulation reached 16.0 mV at code 63.

Two things still move with the code. At codes 0 and 63 the pair's halves split 0.30 and 0.70 of the tail, which lowers its transconductance to about 0.85 of the mid-code value. The code's net current, (2 code - 63) u, is added to the gate's slew in one direction and taken from it in the other, so a part trimmed to an end code pulls the gate up with 0.61 T at code 0 and down with 0.61 T at code 63. The loop rows therefore run at codes 0 and 63 as well as at 32. Under clock-rate load pulses this moves the rail's average by -23 mV at code 0 and +28 mV at code 63 at the worst corners (pulses bench, same run, extracted core), against 15 mV, which stays open in signoff/pending (design failure notes).

Each cell has two 5 V switches of 1/0.5 um (2/0.5 um for the 32-unit cell), driven from the up-shifters' complementary outputs. While en is low the up-shifters force every code line low, so every cell feeds the output side and each wake starts from code 0 until the logic's reset code reaches the shifters.

## Adaptive bias

The amplifier's tail is a standing 1.5 uA plus a share of the load current. A sense copy of the driver, one 14 um finger beside the driver's 84 fingers of 20 um with its body on vout in deep n-well as the driver's, carries 1/120 of the load, and a PMOS mirror of 5 to 12 feeds it into the tail diode, so the tail gains Iload/50 when the sense device has the driver's Vds. Its drain sits a PMOS Vsg below vdd, so at 3.135 V it has less Vds than the driver and carries less than its share; at slow and 10 mA it is left with 73 mV and works in triode (`make pair`, schematic). The mirror ratio was chosen for the hot, low-supply crossings, where that loss costs the most. The trim DAC's cells mirror the same tail diode, so each trim step stays a fixed share of the tail at every load.

The input pair (W/L = 240 a side) stays in weak inversion at the full-load tail at every corner. Its operating point, from `make pair` (schematic, code 32), with the inversion coefficient estimated from the EKV relation and the slope factor taken from the 0.1 mA point:

| corner | tail at 0.1 mA | gm/Id at 0.1 mA | tail at 10 mA | gm/Id at 10 mA | inversion coefficient at 10 mA | sense Vds at 10 mA |
|---|---|---|---|---|---|---|
| tt | 3.05 uA | 19.8 /V | 132.1 uA | 18.9 /V | 0.054 | 356 mV |
| slow | 2.67 uA | 25.3 /V | 77.6 uA | 25.1 /V | 0.005 | 73 mV |
| fast | 3.49 uA | 16.8 /V | 155.6 uA | 15.7 /V | 0.074 | 779 mV |
| fs, 3.135 V, -40 C | 2.73 uA | 25.2 /V | 108.4 uA | 24.4 /V | 0.034 | 187 mV |
| ss, 3.135 V, -40 C, passives low | 2.67 uA | 25.3 /V | 77.6 uA | 25.1 /V | 0.005 | 73 mV |

In the same run the mirror's output carries 92.2 uA of the 132.1 uA tail at tt and 10 mA, 0.70 of it, as the steered DAC intends, and the sink stands at 0.79 to 0.92 uA with 0.1 mA of load, above the plan's 0.5 uA budget for it, and near 2 nA with 10 mA.

The sense copy's gate is not tied to the driver's gate. It is fed through 1 Mohm of high-resistance poly (500 squares of 0.35 um xhigh_po) and held to vout by 0.5 pF of MIM, so the sense device sees the driver's gate-to-source voltage low-passed with a 0.5 us time constant, two periods of the 4 MHz clock. The tail therefore follows the driver's Vgs averaged over a few clock periods, not each pulse. Since the sense current is convex in Vgs, under 1 to 10 mA pulses the tail stands at the level of a load below the average load. With the gate tied directly, as first built, each release of a clock-rate load pulse took the tail away just when the amplifier had to pull the gate down, so the gate rose faster than it fell and the rail's average under 1 to 10 mA pulses sat 73 to 99 mV above vref (benches/activity.sp, schematic, tt, slow and fast). With the filter and the present tail gain the average sits between 6.8 mV below and 1.3 mV above vref at the five sign-off corners and 11.0 mV below at ss, 3.135 V, 85 C (activity rows, sign-off run of 25 December 2026 on commit a496258, extracted core). The rest of that error comes from the gate's slew during the dip of each pulse, when the input pair is driven past its linear range.

What it costs: after a step up in load the tail's boost arrives over about 0.5 us, and during the start-up ramp the sense gate lags, so the tail stays small and the rail ramps slowly. The search therefore holds code 32 for 12 clocks before its first trial, and dtr_railgood adds 8 uA to the tail until rst_n; the wake-up takes at most 26.5 us at slow over 0.1, 1 and 10 mA, against 30 us (sign-off run of 25 December 2026 with the gate boost, extracted core). At DC the filter carries no current, so the tail, the trim step and the trimmed output are as before. The search runs at a held load.

## Gate boost

A step from 0.1 to 10 mA in 100 ns needs the driver's gate to rise by the driver's Vgs from 0.1 to 10 mA, 150 to 300 mV, within the first 20 to 30 ns of the edge; after that the 200 pF alone has carried the load for too long. At 0.1 mA the tail is about 3 uA and the sense filter holds it there for 0.5 us, so through the amplifier the gate first falls with the rail and then slews at about 0.5 V/us: the dip reached 258 to 412 mV at the five corners and at 85 C (loadstep from 0.1 mA, extracted core, scratch runs of 25 December 2026 without a boost). dtr_boost gives the gate a kick of charge of its own, from vdd, that does not pass through the mirror and carries no current into the gate at balance.

Figures in this section are from the sign-off run of 25 December 2026 with the gate boost (Results below, extracted core) unless they name another run. It is a capacitor on the gate whose bottom plate, node k, is pulled up while the rail dips, pulled down while the rail overshoots, and otherwise brought back to 0 V slowly:

- **Dip comparator.** An NMOS pair of 4/1 um units with its tail of 8 uA (four 4/4 um units mirrored from the 1 uA bias diode): 5 units on vout and 2 on vref, with a 2/1 um PMOS mirror whose diode is on the vout side. Its output pb sits at vdd until the vref side carries more than the vout side. In weak inversion that would be n UT ln 2.5 below vref, but the units sit in moderate inversion, so the trip point is 42.4 mV at slow and at ss, -40 C to 65.5 mV at fast, and 32.7 to 78.7 mV over 30 mismatch samples at each of the five corners (boost bench, rows boost_threshold and boost_threshold_mismatch), well above the rail's static error after trim.
- **Kick.** A 4/0.5 um PMOS from vdd, gated by pb, pulls k from 0 V to vdd in about 20 ns. A 27 x 27 um MIM capacitor, about 1.5 pF, joins k to the driver's gate, so the gate receives about 1.5 pF x 3 V = 4.4 pC at once, the charge of the budget's 40 uA for 100 ns.
- **Overshoot comparator and drain.** The same pair mirrored onto PMOS (5 units on vout, 2 on vref, 8 uA from a 1:4 copy of 2 uA), with an NMOS mirror, drives a 2/0.5 um NMOS that empties k in tens of ns once the rail is 51 mV (slow) to 80 mV (fast) above vref, 38.5 to 91.6 mV with mismatch (rows boost_drain_threshold and boost_drain_threshold_mismatch). After a short pulse the kick's charge is still on the gate when the load has gone; the drain takes it back as soon as it lifts the rail.
- **Return.** Between the two, k is brought back to 0 V by a sink of a 32nd of the tail, copied from five tail units through a PMOS mirror into a 20/1 um diode and an equal 20/1 um device on k: 0.1 uA at 0.1 mA, 0.7 uA at 1 mA and 6 uA at 10 mA by ratio, and 0.036 to 0.056 of the tail as measured with the device's drain high (model bench). It stays well under what the pair can source near the dip threshold, so it cannot drag the rail back down to the threshold; the plate empties over about 40 us at 0.1 mA and 0.7 us at 10 mA, with the rail a few mV low meanwhile. In weak inversion the device holds k at 0 V at rest through a few kohm at 10 mA, which keeps the plate's RC corner well below the loop's crossing.
- **Arming.** The boost is armed by ready, through an up-shifter of its own in dtr_top. Until then, and whenever en is low, a 1/0.5 um PMOS holds pb at vdd, a 1/0.5 um NMOS holds the drain off and a 2/0.5 um NMOS holds k at 0 V, so the boost never fires during the start-up ramp or under a trial code of the search, and it is armed empty. In power-down ibias is shorted by the replica's kill switch and the tail has no current, so the comparators and the return carry nothing.

Because the capacitor passes no DC, whatever the kick gives the gate it takes back, so clock-rate load pulses cannot pump charge into the gate and ratchet the rail up, as every boost with a DC current path did in the trials (doc/failures.md). The references are vref, not a filtered copy of vout, so the boost does not fire on the rail's own settling. In a trimmed part the rail sits at vref at every code; the loop benches that hold a code therefore add the offset that the code cancels, (code - 31.5) LSB at the LSB that the trim DAC bench measures, so that their rail sits at vref as in a trimmed part and the two thresholds lie where they lie there. The loop benches arm the boost 1 us into the run, once their loop has settled, and the stability bench arms it at its operating point.

A first design returned the plate at a fixed 10 uA from ibias and had no drain. At light load that return was three times what the tail of about 3 uA can source, so after a burst of clock-rate pulses it dragged the rail back through the threshold and the kick fired again and again: the rail swung between 1.748 and 1.823 V for 20 us after 20 pulses from 0.1 mA at ss, 3.135 V, -40 C with passives low (row blip_settle, 48.3 mV against 15 mV, `signoff sim signoff/diptrimrail.toml blip` with that return, extracted core). The slow return alone ended the cycles but left the kick's charge on the gate after a short pulse, and the rail rose by up to 355 mV after it; the drain brings that back to at most 167 mV (scratch runs of the blip bench, extracted core). The other variants tried are in doc/failures.md.

What it costs:

- The kick plate, held at 0 V until ready, adds 1.5 pF to the gate through the start-up ramp. The tail boost of dtr_railgood until rst_n is therefore 8 uA rather than 4 uA, and the wake-up is 26.5 us at slow.
- The two comparators, their bias and the return draw about 18 uA of the quiescent current.
- A single short pulse is not helped as much as a step. The specification's step limits are for edges of 100 ns, which the step rows meet; one 50 ns pulse with 10 ns edges, or a burst of 20 at the clock rate, still dips the rail by up to about 400 mV and lifts it afterwards (rows blip_low and blip_high, reported).
- Under clock-rate pulses the rail's average is not held within 15 mV at codes 0 and 63 from 1 mA, nor at any code from 0.1 mA (rows activity_codes, activity_codes_light and activity_mean_light, in signoff/pending). The drain takes each pulse's kick back on the rise that follows it, so the boost gives no net charge over a period, and the average is still set by the pair's clipped response to dips of 250 to 400 mV.

The tail's share of the load stays at Iload/50. In the trials a share of 1/75 or 1/120 (mirror ratio 8:5 or 5:5 in place of 12:5) raised the release overshoot from 0.1 mA at slow and code 63 from 103 mV to 136 and 182 mV, and moved the rail's average under 1 to 10 mA pulses at code 32 from -2.5 mV to -7.0 and -12.0 mV at tt (loadstep and pulses, extracted core, scratch runs of 25 December 2026). The pair is already in weak inversion at the full-load tail, with an inversion coefficient of at most 0.074 against the plan's 0.3 (table above).

dtr_boost sits between vdd, vss, the gate, vout, vref, ibias, ntail and arm; it is its own block file, spice/dtr_boost.spice, and is not yet drawn.

## Gate compensation

The driver's gate is loaded by 7.5 pF of MIM, which sets the loop's dominant pole at the amplifier's output. The plates hang from the gate through about 600 ohm of p+ poly (a 1.41 um high_po drawn 1 um long, 599 ohm at tt, where the end contacts set most of the value), which puts a zero near 35 MHz and lifts the phase at the loop's crossing when the output pole moves in at 10 mA. The zero moves with the passives' corner. Without it the phase margin at 10 mA fell to 54.8 degrees at the fast corner and to 51.7 degrees at ss, -40 C with passives low (stability bench, schematic, 60-finger driver). With it the lowest margin is 57.6 degrees, at ss, -40 C with passives low, 10 mA and code 63 (phase_margin_codes, sign-off run of 25 December 2026 on commit a496258, extracted core). With the gate boost's plate also on the gate, at rest through the return's few kohm, the lowest is 61.8 degrees, at the same corner at code 32 and 10 mA (phase_margin, sign-off run of 25 December 2026 with the gate boost, extracted core). At DC the resistor carries no current, so the gate's operating point is unchanged.

## Layout

dtr_core (the amplifier, the replica loop and the trim DAC) is drawn by layout/dtr_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/dtr_core.gds. The drawing follows the core's matching needs:

- The input pair is common-centroid (ABBA over BAAB) with dummies at the row ends. Each 30 um finger is drawn as two of 15 um, so no point of the diffusion lies more than 15 um from a tap.
- The tail, the tail diode and the trim cells form one array of 383 units of 1 x 2 um in 13 rows of 30 fingers. Each cell is point-symmetric about the array's centre. The single unit of the 1-unit cell sits at the centre, with one unit of the 2-unit cell on either side, and 124 dummies fill the rest and surround the array.
- The PMOS mirror is interleaved (ABBA over BAAB) in two rows of 8 fingers a side, with dummies, so its two sides share their centroid in x and in y.
- The sense copy of the driver sits in its own deep n-well with its p-well on vout. The filter's xhigh_po resistor is one straight device of 175 um.

Measured from the GDS of `make layout`, both sides of the mirror, both sides of the pair and every DAC cell have their centroid at their group's centre to 0.000 um. The core measures 156.4 x 229.2 um (35910 um2), against 154.2 x 261.0 um with the former DAC. doc/dtr_core.png shows it. `signoff run signoff/dtr_core.toml` checks DRC, LVS and the phase margin with the extracted core in its loop, and ends in SIGNOFF PASS. Its lowest phase margin is 60.6 degrees, at fast and 0.1 mA (extracted core with Magic's flat netlist, sign-off run of 25 December 2026 on commit a496258). In signoff/diptrimrail.toml dtr_core is listed with its layout, so every row whose bench includes the core simulates its extraction (parasitics "c"), while the driver, the sink, the comparator, the shifters and the rail-good detector stay schematic with estimated wire loads.

## Model

model/dtr_model.va is a Verilog-A model of the converter, compiled by OpenVAF (`make model`) and loaded into every simulation through the configuration's [spice] osdi list. It is written as the circuit's own equations, continuous in time:

- the pair's current, Itail tanh((vref - vout)/Vlin), into the gate node, where Vlin is 2 n UT in weak inversion and grows as the tail approaches ispec;
- the PMOS mirror's output, which loses current over vsat once the gate comes within vreach of vdd;
- the trim as steered shares of the tail: an offset vos0 plus kstep, the tail's share steered per code, times (code - 31.5 + e(code)) with the 64 measured code errors sets the imbalance, so a code's offset in volts is that share times Vlin and the LSB follows the tail, the up cells' share (kdac plus the imbalance, halved) passes through the mirror and so loses what the mirror loses, and the down cells' share pulls the gate directly, where kdac = 63/160 keeps its design value;
- the adaptive tail, I0 plus ktail times the driver's current at the sense gate's voltage, which follows the driver's Vgs through the 0.5 us filter, so the tail follows the averaged Vgs and not the load;
- an EKV driver, the sink as K over the driver's current up to its measured maximum, the gate plates behind the lead resistor, and the bootstrapped and drain capacitances of the driver.
- the gate boost: a comparator n UT ln 2.5 below vref whose output slews at its overdrive, a kick node pulled to vdd through rkick once it fires, a second comparator vdrain above vref that empties the kick node through rdrain, the return as a share kreturn of the model's own tail, and the kick capacitor to the gate. The model has no ready input, so a parameter armed stands in for it; the model bench arms it for its transients and the load record.

The model bench (model/model_bench.py, bench "model") runs at each corner. It simulates the core's extraction with the schematic driver and sink through signoff's header and netlist: the load curve at codes 0, 32 and 63 (from a slow exponential ramp of the load up and back down, whose two halves are averaged, since a DC sweep of this loop loses continuation and restarts from zero at many points), all 64 codes at 1 mA, a vdd sweep, the loop gain at 0.1, 1 and 10 mA, a load step, and 9 mA pulses at the clock rate. It also runs the 0.1 to 10 mA step, dtr_boost alone on a held gate, and an AC measurement of the gate's capacitance. It fits the driver and sink to a gate sweep of the two blocks alone, the amplifier to the load curves and the vdd sweep, the trim to the 64 codes, the boost to its own run, the gate capacitance to its measurement, and the tail gain to the loop's crossing frequencies. The slope factor of the pair, the standing tail, the sense filter's time constant, the lead resistor and the driver's bootstrapped and drain capacitances keep their design values. Then it runs the model on the same conditions and on a 400 us record of microcontroller load activity (tests/cases/mcu_activity.csv, written by tests/cases/make_mcu_activity.py beside it: sleep, wake, polling, two compute bursts and a DMA transfer, one line a clock period).

The model holds the static curves within 1.32 mV and the rail's mean under clock-rate pulses within 4.5 mV, and its trim DNL is 0.13 to 0.16 LSB. Its load-step undershoot is within -0.3 to +6.8 mV of the transistors' from 1 mA and within -8.8 to -1.4 mV from 0.1 mA. The overshoot on the return to 0.1 mA reads up to 17.5 mV low at -40 C, where the model's sink answers at once and dtr_sink's gate is slewed by 1 uA, and the phase margin reads 8.1 to 42.9 degrees high, most at 10 mA, because the model has no mirror pole (figures of the model bench at the five corners, `signoff sim signoff/diptrimrail.toml model --corner C` on 25 December 2026, extracted core). The fitted return, kreturn, comes out at 0.036 to 0.056 of the tail rather than the drawn ratio of 1/32, because that is what dtr_boost's return carries in the model bench's run of the block alone, with its device's drain well above its diode's. The model is not used for stability.

## Logic benches and flow

The logic bench (scripts/logic_bench.py, bench "logic") first runs tb/dtr_trim_reset_tb.sv in Icarus. It asserts rst_n at power-up and again in mid-search and counts the output bits that are x or z at any sample after reset (logic.unknowns). It then runs dtr_trim through d_cosim around the model at its default parameters. The comparator is an adc_bridge on vout - vref whose single threshold is the offset under test. 67 searches cover every code, with offsets half-way between code levels and two past each end. Each search is checked for the final code against the ideal one, six strobes of one clock at the right times, the trial code at each strobe, ready rising once with the sixth decision, and search falling with it (logic.failures).

dtr_trim is placed and routed by the stock OpenROAD flow on sky130hd (`make flow`, which runs flow/run.py with flow/config.mk and flow/dtr_trim.sdc). The constraints give a 4 MHz clock, a 5 % derate early and late, 20 fF on every output for an up-shifter and its wiring, and a 25 ns bound with no hold check on the asynchronous rst_n. cmp and cmp_clk are timed from the falling edge. The flow repairs the slow (ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) corners of the library, and the script then times the routed design with OpenSTA, one corner a session, on the flow's own extraction. Both corners use that one extraction, so RC spread is covered only by the derate. The flow's KLayout deck checks the back-end and grid rules only, and the flow's own LVS is not run.

## Crossing points

The sign-off corners leave most crossings of the supply, temperature and process ranges untried. `make crossings` runs every bench but powerup once, nominal, at seven more points: ss at 3.135 V and 85 C, ff at 3.6 V and -40 C, ff at 3.135 V and 85 C, ss at -40 C with passives low, ff at 85 C with passives high, sf at 3.6 V and -40 C, and fs at 3.135 V and -40 C. Two of them are corners of the sign-off configuration as well. It writes doc/crossings.md, where every figure names its run and says whether its bench simulated the extracted core. The target fails while a row is not met.

In the run of 25 December 2026 with the gate boost (extracted dtr_core, 46 minutes on three cores beside other runs) every row was met at every point except those of the three rows in signoff/pending: the rail's average under clock-rate pulses from 0.1 mA at code 0 (-16.5 to -50.0 mV) and after a wake at 0.1 mA (-25.8 to -34.1 mV at the three hot points), and the recovery after the release to 0.1 mA at code 0 at ss, 3.135 V, -40 C with passives low (5.35 us) and at ff, 3.6 V, 85 C with passives high (7.44 us). The undershoot at code 0 that the hot points missed before the boost is now at most 86.9 mV, and the rail's average at codes 0 and 63 from 1 mA is met at every point, at worst -14.41 mV at ff, 3.135 V, 85 C.

## Results

The figures below come from the sign-off run of `signoff run signoff/diptrimrail.toml` on 25 December 2026 on the tree committed with the gate boost. Every bench that includes dtr_core simulates its extraction, with parallel transistors merged (`make extracted`); the driver, sink, gate boost, comparator, shifters and rail-good detector are schematic with estimated wire loads. The run covers five corners: tt, slow and fast of the specification, and two crossings of our own, fs at 3.135 V and -40 C and ss at 3.135 V and -40 C with passives low. Mismatch rows use the kit's mismatch models with signoff's fixed seeds. doc/datasheet.md holds every row with its range over corners and samples, written by scripts/datasheet.py from the same run's values.

| row | limit | worst figure | bench and point |
|---|---|---|---|
| trimmed output, tt | within 15 mV | -1.20 mV | wake, tt |
| trimmed output, every corner | within 15 mV | -1.32 mV | wake, fast (five corners from -1.32 to -0.06) |
| trimmed output, corners with mismatch | within 15 mV | -2.68 mV | wake, fast sample 5 (10 samples a corner) |
| trimmed output, stretch | within 8 mV | -2.68 mV | wake, fast sample 5 |
| untrimmed output, reported | | -5.30 to 3.39 mV | wake, 30 mismatch samples |
| wake-up time | at most 30 us | 26.5 us | wake, slow |
| trim range up / down | at least 31 mV | 32.96 / 34.91 mV | trimdac, ss at -40 C with passives low / slow |
| trim step, reported | | 1.08 to 1.61 mV | trimdac, slow to fast |
| load regulation, 0.1 to 10 mA | at most 10 mV | 7.72 mV | loadreg, fast |
| phase margin, 0.1 to 10 mA | at least 55 degrees | 61.8 degrees | stability, ss at -40 C with passives low, 10 mA |
| load-step undershoot | at most 150 mV | 83.0 mV | loadstep, fast |
| load-step overshoot | at most 150 mV | 40.1 mV | loadstep, fast |
| load-step recovery | at most 5 us | 0.25 us | loadstep, fast |
| supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 41.8 dB | psrr, fs at 3.135 V and -40 C |
| replica start-up, code held | at most 30 us | 5.69 us | startup, slow, 0.1 mA |
| quiescent current at 0.1 mA | at most 60 uA | 32.1 uA | quiescent, tt |
| power-down current | at most 2 uA | 1.14 uA | powerdown, fast, en low and the rail at 0 V from the start (1 uA of it is the bench's bias current) |
| amplifier reach | at most 150 mV | 68.0 mV | amp, fast |
| driver headroom | at least 0 mV | 66.3 mV | driver, fs at 3.135 V and -40 C |
| comparator offset sigma | at most 2.5 mV | 1.10 mV | comparator, fast, 30 samples |

The power-down current holds once the rail has discharged. In power-down vout is not pulled down and discharges through its load; while it is still charged, the amplifier's input pair conducts from vdd into the node that holds the driver off, so the supply draws far more than that figure, for longer the lighter the load.

Rows of our own, from the design reviews and the crossings:

| row | limit | worst figure | bench and point |
|---|---|---|---|
| strobes per search | exactly 6 | 6 | wake, every corner |
| rail residual at each strobe | at most 0.25 LSB | 0.054 LSB | wake, fs at 3.135 V and -40 C |
| same at ss, 3.135 V, 85 C | at most 0.25 LSB | 0.042 LSB | wake, slow at 85 C |
| rail residual at 0.1 and 10 mA, reported | | 0.001 to 0.45 LSB | wake, tt at 0.1 mA |
| trimmed output at 0.1 and 10 mA | within 15 mV | -0.90 mV | wake, tt at 10 mA |
| wake-up time at 0.1 and 10 mA | at most 30 us | 26.25 us | wake, slow at 10 mA |
| comparator mean offset | within 1 mV | 0.085 mV | comparator, fast |
| rail average under clock-rate load pulses after a wake | within 15 mV | -3.14 mV | activity, fast |
| same at ss, 3.135 V, 85 C | within 15 mV | 0.86 mV | activity, slow at 85 C |
| same after a wake at 0.1 mA | within 15 mV | -23.2 mV, unmet | activity, fast at 0.1 mA (-6.9 mV at fs) |
| shift of the rail's average under the same pulses, codes 0 and 63 held | within 15 mV | -14.2 mV | pulses, fast, code 0 |
| same from 0.1 mA, codes 0, 32 and 63 | within 15 mV | -45.2 mV, unmet | pulses, fast, code 0 (+6.4 mV at slow, code 63) |
| phase margin at codes 0 and 63 | at least 55 degrees | 64.5 degrees | stability, ss at -40 C with passives low, code 0, 10 mA |
| load-step undershoot at codes 0 and 63 | at most 150 mV | 85.0 mV | loadstep, fast, code 0 |
| same at ss, 3.135 V, 85 C | at most 150 mV | 86.4 mV | loadstep, slow at 85 C, code 0 |
| same at ff, 3.135 V, 85 C | at most 150 mV | 84.4 mV | loadstep, fast at 3.135 V, code 0 |
| load-step overshoot and recovery at codes 0 and 63 | at most 150 mV, 5 us | 49.3 mV, 0.60 us | loadstep, slow, code 63 and fast, code 63 |
| 0.1 to 10 mA step: undershoot | at most 150 mV | 122.6 mV | loadstep, fast, code 0 |
| same at ss, 3.135 V, 85 C / ff, 3.135 V, 85 C | at most 150 mV | 132.0 / 122.0 mV | loadstep, slow at 85 C / fast at 3.135 V, code 0 |
| 0.1 to 10 mA step: overshoot | at most 150 mV | 104.2 mV | loadstep, slow, code 63 |
| 0.1 to 10 mA step: recovery | at most 5 us | 6.19 us, unmet | loadstep, fast, code 0 (5.35 us at ss, -40 C, code 0; 0.81 to 1.45 us elsewhere) |
| same at code 32 with mismatch | at most 5 us | 1.35 us | loadstep, fast sample 6 (10 samples at tt, slow, fast) |
| gate boost's dip threshold below vref | 20 to 100 mV | 42.4 to 65.5 mV | boost, slow to fast |
| same with mismatch | 20 to 100 mV | 32.7 to 78.7 mV | boost, 30 samples at tt, slow, fast |
| gate boost's drain threshold above vref | 20 to 100 mV | 51.2 to 80.1 mV | boost, slow to fast |
| same with mismatch | 20 to 100 mV | 38.5 to 91.6 mV | boost, 30 samples at tt, slow, fast |
| rail after one or twenty 50 ns pulses from 0.05 to 0.5 mA, from 15 to 60 us | within 15 mV | 8.5 mV | blip, fast, 20 pulses from 0.05 mA |
| lowest and highest rail under those pulses, reported | | -405 / +167 mV | blip, fast, 20 pulses |
| load regulation at ss, 3.135 V, 85 C | at most 10 mV | 5.86 mV | loadreg, slow at 85 C |
| load regulation at fs, 3.135 V, 85 C | at most 10 mV | 7.01 mV | loadreg, fs at 3.135 V and 85 C |
| mirror output's Vsd less the probe's Vdsat at 10 mA, reported | | 8.4 to 616 mV | loadreg, fs at 3.135 V and -40 C to fast |
| undershoot at ss, 3.135 V, 85 C | at most 150 mV | 84.5 mV | loadstep, slow at 85 C |
| undershoot at ff, 3.135 V, 85 C | at most 150 mV | 82.4 mV | loadstep, fast at 3.135 V |
| trimmed output after a supply ramp with en high | within 15 mV | -1.20 mV | powerup, tt |
| power-down current after a search cut short at 10 mA | at most 2 uA | 1.19 uA | powercut, fast |
| rst_n release, supply minus gate | 100 to 220 mV | 110.6 to 161.1 mV | railgood, fs at 3.135 V and -40 C to fast |
| start-up tail boost | at least 2 uA | 8.11 uA | railgood, slow |
| loop gain at 100 Hz, reported | | 31.9 to 47.0 dB | stability, every corner and load at code 32 |

Three rows are unmet, each after the attempts recorded in doc/failures.md, and stand in signoff/pending: the rail's average under clock-rate pulses from 0.1 mA (activity_codes_light and activity_mean_light) and the recovery after the release to 0.1 mA at code 0 at fast and at ss, -40 C (load_step_recovery_light). The margin of every row of the specification is in the table below. The mirror's reach is thin at the fs corner: 8.4 mV of Vsd above the probe's Vdsat at -40 C, where the loop gain at code 63 and 10 mA is 23.9 dB; load regulation there is still 7.0 mV. Against the plan's budgets, which are design targets and not limits, the loop gain falls to 31.9 dB at code 32 against at least 46 dB, the load regulation is 7.72 mV at fast against 3 mV, the quiescent current is 32.1 uA against 20 uA, and the mirror's Vsd misses its Vdsat plus 50 mV at fs, 3.135 V. The power-down current is 1.14 uA against 1 uA, with the bench's 1 uA bias counted in it, and the sink's standing current at 0.1 mA is 0.79 to 0.92 uA against 0.5 uA (`make pair`, schematic).

Margins of the specification's rows. Each figure is the worst over the five sign-off corners, the mismatch samples and the seven crossing points (sign-off run above, and the crossings run of 25 December 2026 with the gate boost, doc/crossings.md, both on the extracted core); room is the distance to the limit as a share of the limit.

| row of the specification | limit | worst figure | bench and point | room |
|---|---|---|---|---|
| trimmed output at 1 mA, every corner with mismatch | within 15 mV | -2.68 mV | wake, fast sample 5 | 82 % |
| trim range up | at least 31 mV | 32.96 mV | trimdac, ss at 3.135 V, -40 C with passives low | 6.3 % |
| trim range down | at least 31 mV | 34.63 mV | trimdac, sf at 3.6 V and -40 C | 11.7 % |
| static load regulation, 0.1 to 10 mA | at most 10 mV | 7.72 mV | loadreg, fast | 22.8 % |
| phase margin, 0.1 to 10 mA | at least 55 degrees | 61.8 degrees | stability, ss at 3.135 V, -40 C with passives low, 10 mA | 12.3 % |
| load step 1 to 10 mA: undershoot | at most 150 mV | 86.9 mV | loadstep, ss at 3.135 V, -40 C with passives low taken to 85 C, code 0 | 42.1 % |
| load step 1 to 10 mA: overshoot | at most 150 mV | 57.9 mV | loadstep, ss at 3.135 V and 85 C, code 63 | 61.4 % |
| load step 1 to 10 mA: recovery | at most 5 us | 0.80 us | loadstep, ff at 3.6 V, 85 C with passives high, code 63 | 84 % |
| the same limits from 0.1 mA (rows of our own): undershoot | at most 150 mV | 132.0 mV | loadstep, ss at 3.135 V and 85 C, code 0 | 12.0 % |
| overshoot | at most 150 mV | 109.1 mV | loadstep, ss at 3.135 V and 85 C, code 63 | 27.3 % |
| recovery | at most 5 us | 7.44 us, unmet | loadstep, ff at 3.6 V, 85 C with passives high, code 0 | none |
| wake-up to within 15 mV of final | at most 30 us | 26.5 us | wake, slow | 11.7 % |
| quiescent current at 0.1 mA, typical | at most 60 uA | 32.1 uA (32.9 uA at ff, 3.6 V, 85 C with passives high) | quiescent, tt | 46.6 % |
| power-down current at fast, 85 C | at most 2 uA | 1.14 uA | powerdown, fast, en low and the rail at 0 V from the start | 42.8 % |
| stretch: trimmed output | within 8 mV | -2.68 mV | wake, fast sample 5 | 66.5 % |
| stretch: supply rejection at 100 kHz and 5 mA | at least 30 dB | 41.8 dB | psrr, fs at 3.135 V and -40 C | 39.2 % |
| model against the transistors' load curve | at most 3 mV | 1.32 mV | model, fast | 56.1 % |
| comparator offset sigma | at most 2.5 mV | 1.10 mV | comparator, fast, 30 samples | 56.0 % |

Below a tenth of its limit: the trim range up (6.3 %, reason in doc/failures.md) and the recovery from 0.1 mA (unmet). Of the rows of our own, the rail's average under clock-rate pulses at codes 0 and 63 from 1 mA keeps 3.9 % (-14.41 mV at ff, 3.135 V, 85 C, code 0, crossings run).

Model, logic and flow, from the same run:

| row | limit | worst figure | bench and point |
|---|---|---|---|
| model against the transistors' load curve, 0.1 to 10 mA | at most 3 mV | 1.32 mV | model, fast |
| model's mean rail shift under clock-rate pulses, less the transistors' (our own) | within 5 mV | 4.54 mV | model, ss at -40 C with passives low |
| trim DNL of the 64 codes on the model (our own, binding) | within 0.5 LSB | 0.162 LSB | model, ss at -40 C with passives low |
| trim DNL on the model, reported | | 0.129 to 0.162 LSB | model, every corner |
| model's undershoot and overshoot less the transistors' on the step from 0.1 mA, reported | | -8.8 to -1.4 mV / -17.5 to 0.0 mV | model, every corner |
| worst deviation over the 400 us load record on the model, reported | | -146.8 mV | model, fast |
| failed checks of the search around the model | 0 | 0 | logic, 67 searches |
| outputs unknown after reset in Icarus | 0 | 0 | logic |
| routing and DRC violations of dtr_trim | 0 | 0 | flow |
| setup slack, 5 % derate | at least 0 ns | 12.98 ns | flow, ss at -40 C and 1.6 V |
| hold slack, 5 % derate | at least 0 ns | 0.25 ns | flow, ff at -40 C and 1.95 V |
| comparator input noise, estimate from .noise, reported | | 37.0 to 55.0 uV rms | cmpnoise, slow to fast |

At tt the worst deviation over the load record comes 20 us in, at the wake from sleep, where the load jumps from 0.1 mA to a burst of pulses while the tail is at its smallest (model_activity.txt of the model bench in the datasheet runs). It is a figure of the model, and the specification sets no limit on it.

Every part of the specification is built. signoff/pending holds three rows of our own, each unmet after the attempts recorded in doc/failures.md, so a whole run of signoff/diptrimrail.toml ends in SIGNOFF OPEN, not SIGNOFF PASS. The four planted faults are caught in that run: gate_plate_length by phase_margin, trim_cell_units (the 16- and 8-unit cells given 15 and 9 units) by model_trim_steps, early_strobe by logic_bench, and pair_inputs_swapped by dtr_core's layout checks. `signoff run signoff/dtr_core.toml` ends in SIGNOFF PASS.

Curves from `make datasheet` (runs at tt, extracted core, 25 December 2026), shown in doc/datasheet.md: doc/wake.png shows the wake-up and the six trials, doc/loadstep.png the 1 to 10 mA step and its release at code 32, doc/activity.png the clock-rate load pulses after a wake, doc/psrr.png the supply rejection at 5 mA, doc/stability.png the phase margin and loop gain against load, and doc/loadreg.png, doc/trim.png and doc/burst.png the load regulation, the trim transfer with its DNL and the load pulses on the transistors against the model. doc/dtr_core.png shows the drawn core.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; dtr_core and dtr_top compose them, dtr_logic wraps the co-simulated logic |
| benches/ | one ngspice deck for each bench; benches/inc holds the shared stimulus |
| rtl/ | dtr_trim.sv, the trim search |
| tb/ | dtr_trim_reset_tb.sv, the reset test in Icarus |
| model/ | dtr_model.va, the Verilog-A model; model_bench.py, decks.py and fit.py, which fit it and compare it with the transistors |
| flow/ | ORFS configuration, SDC, post-clock-tree Tcl, STA script and run.py for dtr_trim on sky130hd |
| layout/ | dtr_core.tcl, the Magic script that draws the core |
| scripts/ | wake_measure.py (figures from the wake record), merge_extracted.py, crossings.py (writes doc/crossings.md), logic_bench.py, datasheet.py (writes doc/datasheet.md), plot_curves.py, plot_datasheet.py, plot_layout.py |
| signoff/ | diptrimrail.toml, dtr_core.toml, the locked limits copies, pending |
| crossings/ | crossings.toml, the crossing points outside CI |
| doc/ | datasheet and its template, design review table, design failure notes, crossings record, plots |
| tests/ | pytest for the scripts, with hand-written cases in tests/cases and planted faults in tests/faults |
