* TRIMMED OFFSET
* A part trimmed to this code has the amplifier offset that the code cancels, (code - 31.5) steps
* of 1.39 mV at 27 C, proportional to absolute temperature (the rail's shift per code in the
* loadstep bench at tt from 0.1 mA, extracted core, without this source). The benches that hold a
* code add it between vout and node trimmed, so the rail sits at vref as in a trimmed part and the
* gate boost's thresholds lie where they lie there. model/decks.py holds the same LSB.
btrim trimmed vout v={(code-31.5)*1.39e-3*(temper+273.15)/300.15}
