# Unity-gain frequency low at 125 C from the r2 current

## Symptom
With r2 as a resistor from GATE to VIN, the 0.1 mA crossover fell to 37 to 39 kHz at ss_hot and ff_hot (floor 50 kHz), while the cold corners crossed at 100 to 120 kHz, and the no-load phase margin at ff_cold fell to 45 degrees.

## Cause
Stage 2 runs in weak inversion, so gm2 = I6/(n UT). Its current was mostly the r2 current, VSG/r2, which does not rise with temperature the way the bias current does. At 125 C gm2 fell with UT, and G with it. Lowering r2 to help the no-load gate pole only made the share of r2 current larger.

## Fix
The shunt resistor was moved across Mc, from the Cc bottom plate to VIN. It still shunts Rc where Rc is large (no load), but it carries no DC current, so stage 2 runs on the 5 uA bias-tracking load alone and gm2 follows the constant-gm bias. The spread of the 0.1 mA crossover between the hot and cold corners fell from 2.3 to 1.7, and the DC loop gain at ss_hot, 20 mA rose from 72 to 83 dB because GATE now sees only device output resistance at DC.

The figures in this note come from the bench decks as they stood at that step of the design. The README gives the present ones, from the sign-off run.
