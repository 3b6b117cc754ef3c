# diptrimrail datasheet

diptrimrail converts the 3.3 V supply to the 1.8 V core rail of a microcontroller, on SKY130 with 5 V devices only. An NMOS source follower drives the rail into 200 pF of MIM, so the output stage has no Miller capacitor and its phase margin holds from 0.1 to 10 mA. A single-stage error amplifier in weak inversion sets the follower's gate, and a sense copy of the driver adds a share of the load current to the amplifier's tail.

At every wake-up, logic running on the new rail trims the amplifier's offset with a 6-bit successive-approximation search, judged by a StrongARM comparator behind a preamplifier. The trim DAC's cells are mirrored from the tail diode and each is steered to one side of the input pair or the other, so each step is a fixed share of the tail, the correction holds while the tail moves with load, and the amplifier's mirror carries the same current at every code. `ready` is asserted once the search has ended. The search runs at a held load.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.135 to 3.6 V | analog blocks and the 3.3 V side of the shifters |
| vss | ground | 0 V | |
| vout | output | 1.8 V | regulated rail, which also supplies the trim logic and the low side of the shifters |
| vref | input | 1.8 V | reference, drives gates only |
| ibias | input | 1 uA | bias current into a diode-connected NMOS |
| en | input | 3.3 V | high to run, low for power-down (vout is left floating) |
| clk | input | 3.3 V | 4 MHz |
| ready | output | vout | high once the trim search has ended |

## Operating conditions

| condition | range |
|---|---|
| supply (vdd) | 3.135 to 3.6 V |
| temperature | -40 to 85 C |
| load current | 0.1 to 10 mA |
| load capacitance | 200 pF of MIM on vout |
| reference (vref) | 1.8 V |
| bias current (ibias) | 1 uA |
| clock (clk) | 4 MHz |

The figures were simulated at the corners below. The first three are the specification's. The other two are crossings of the supply, temperature and process ranges that we keep as corners. vcore is the logic supply of the block benches that run apart from the rail. Rows judged at fewer corners, or at a changed temperature or supply, name that condition where their figure occurs.

{{corners}}

## Main figures

| figure | worst value |
|---|---|
| trimmed output minus vref, 1 mA, every corner with mismatch | {{figure trimmed_mismatch}} |
| wake-up time, trim search included | {{figure wake_time}} |
| load regulation, 0.1 to 10 mA | {{figure load_regulation}} |
| phase margin, 0.1 to 10 mA | {{figure phase_margin}} |
| undershoot for a 1 to 10 mA step in 100 ns | {{figure load_step_undershoot}} |
| undershoot for a 0.1 to 10 mA step in 100 ns, after a wake at 0.1 mA | {{figure load_step_undershoot_light}} |
| quiescent current at 0.1 mA | {{figure quiescent}} |
| power-down current, rail discharged | {{figure power_down}} |
| supply rejection at 100 kHz and 5 mA | {{figure supply_rejection}} |
| comparator offset sigma | {{figure comparator_offset}} |

In power-down vout is not pulled down and discharges through its load. While it is still charged, the amplifier's input pair conducts from vdd into the node that holds the driver off, so the supply current stays far above the power-down figure, for longer the lighter the load.

## Curves

The curves come from the {{curves_run}}. Every bench behind them simulates the extracted core.

![Wake-up at 1 mA with the six trials of the search](wake.png)

![Load step from 1 to 10 mA and back](loadstep.png)

![Load pulses of 1 to 10 mA at the clock rate after the search](activity.png)

![Supply rejection against frequency at 5 mA](psrr.png)

![Phase margin and loop gain against load](stability.png)

![The drawn core](dtr_core.png)

The last three come from the model bench at tt. Each shows the transistors (loop of the extracted core, schematic driver and sink) beside the model fitted to them in the same run.

![Load regulation at codes 0, 32 and 63, transistors and model](loadreg.png)

![Trim transfer and DNL of the 64 codes, transistors and model](trim.png)

![Clock-rate load pulses of 1 to 10 mA at code 32, transistors and model](burst.png)

## Model

model/dtr_model.va is a Verilog-A model of the converter, compiled by OpenVAF and written as the circuit's own equations: the pair's tanh into the gate capacitance with the mirror's loss of headroom near vdd, the adaptive tail fed from the driver's Vgs through the sense filter, the trim as steered shares of the tail with the 64 measured code errors, so that the LSB follows the tail, an EKV driver, the sink as K over the driver's current up to its measured maximum, the gate boost's two comparators, kick, drain and return, and capacitive feedthrough from vdd. The model bench (model/model_bench.py) fits it at each corner to runs of the core, driver, sink and boost in the same sign-off run, then runs it on the same conditions. The model holds the static load curves within 1.32 mV of the transistors (row model_agreement) and the shift of the rail's mean under clock-rate pulses within 4.5 mV (row model_burst), and its trim DNL is 0.13 to 0.16 LSB. Its load-step undershoot is within -0.3 to +6.8 mV of the transistors' from 1 mA and within -8.8 to -1.4 mV from 0.1 mA. The overshoot on the return to 0.1 mA reads up to 17.5 mV low at -40 C, and the phase margin reads 8.1 to 42.9 degrees high because the model has no mirror pole (model bench at the five corners, 25 December 2026), so the model is not used for stability.

## Results

Each row gives its worst figure over every corner, condition and mismatch sample of the run, with the point where it occurs, and the range of all its values. A row with no limit gives its range instead. The netlist column says where the figure comes from:

- extracted core: the bench holds dtr_core, which is simulated as extracted from its layout with its wiring capacitance. The other blocks of the bench are schematics with estimated wire loads.
- schematic: every block of the bench is a schematic with estimated wire loads.
- model: the figure comes from the Verilog-A model, fitted at that corner in the same run.
- model against extracted core: the figure compares the fitted model with the transistor runs that it was fitted to.
- RTL, in Icarus and around the model: the logic's own benches.
- routed layout of the logic: the stock flow's result for dtr_trim, timed at its own slow and fast corners.
- no bench: the configuration has no bench for the row yet.

A row without a value in the run is marked "not run", which is never a pass. Rows on the pending list are marked pending with their reason, and stretch rows gate nothing. Over the whole table: {{summary}}.

### Rows of the specification

{{specification_rows}}

### Rows of our own

{{own_rows}}

## Comparator noise

The comparator's input noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure comes from a small-signal .noise analysis (benches/cmpnoise.sp) with the preamplifier biased, search high and the clock low, while the latch is held in reset. The noise at the latch's inputs is integrated from 1 kHz to 1 GHz and referred to the input by the preamplifier's gain at 1 kHz. It includes the input pair, the loads and the bench's source impedances (1 kohm of high_po on the reference, 100 ohm into 200 pF on the rail). The latch's own noise during a decision is not included. The row comparator_noise reports it and gates nothing.
