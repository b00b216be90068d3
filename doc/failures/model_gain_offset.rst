Doubler gain raised without its standing source
===============================================

The first attempt at a gain above 2 scaled only the doubler's output units by 1.25%. The model then had
two missing codes at ss_cold and one at ff_hot, and at tt the memory B of the stage check reached
14.8 uA.

The output units mirror the whole input current, which is the signal plus J plus the 2 uA shift, while
the source on the residue node that returns J and twice the shift stayed at 8 uA. The residue gained an
offset of 0.15 uA (0.11 to 0.15 uA at the three corners). In the model an offset of that size alone
brought the missing codes back, and removing it left DNL of 0.21 LSB at ss_cold and 0.05 LSB at ff_hot.

Mended by drawing the standing source 16.3 um wide for 8.15 uA, which is 2.025 times J plus the shift,
less J. The fitted offset fell to -0.013 uA at tt, 0.011 uA at ss_cold and -0.026 uA at ff_hot.
