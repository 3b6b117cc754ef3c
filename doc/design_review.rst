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
