Test pin against IIN, third attempt: replica held closer to the memory's terminal
=================================================================================

Between samples the pin sits on the replica diode of si_input, which carries J + IIN through 13 kohm
from VDDA, while memory A's terminal sits a fixed 0.09 V below VDDA less the memory's gate-source
voltage. The two meet at about 7 uA, and at 5 uA (IIN = 1 uA) the pin falls by about 50 mV when memory A
takes it. The resistor was raised to 18 kohm, which moves the meeting point to about 5 uA.

The reading against IIN at 1 uA became 3.57 % at tt, 2.68 % at ss_cold and 4.43 % at ff_hot, against
3.29, 2.64 and 4.01 % with 13 kohm in the same runs (testfreeze with trtol 1, si_memory extracted, test
mirror as fixed).

Cause of what remains. The step at the start of cycle 0 settles within the cycle. What memory A still
samples comes from the pin moving at the opening, which with VREF's filter is VS following VREF's
recovery (12 mV per us at tt). The replica sets the pin only between samples, so it cannot remove that.
The change was taken out. After three attempts the row stays open with its best figure, 3.90 % at
ff_hot at 1 uA.
