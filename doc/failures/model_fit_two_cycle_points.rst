Shorter fit transient with an ideal source in place of memory A
===============================================================

To cut the time that CI spends on the model bench, the stage transient of model/fit.sp was tried with
two cycles a fit point in place of three: the held-current source drove the doubler directly while
memory B sampled the residue, and memory A stayed idle. In signoff sim of model at tt, ss_cold and
ff_hot without mismatch (schematic, si_memory extracted, 2026-12-24, not committed) the run time fell
by about a quarter, but memory B's hold error changed with the source that drives the doubler's input:
at 13.95 uA it held 21 nA above what it sampled with the ideal source, and at 13.66 uA 84 nA below with
memory A driving. The fitted cubic moved with it, and the model's stage residue against the transistor
stage at 14 uA rose from 0.19 to 1.80 LSB. (That try also took the digit from the source current
itself, so the fit point at 4.6 uA got digit 0 and not 1; that was a fault of the try, not the
cause of the hold-error difference.)

Cause: the hold error of the sampling memory depends on the impedance and the switching of what drives
the doubler when the sampling switch opens, so only memory A holding, as in a conversion, gives the
hold transfer that the model needs.

Fix: the three-cycle points stay. The time was cut instead with a largest step of 1 ns and coarser dc
sweeps away from the comparator thresholds (note "Model bench stopped by a time step in one sample").
A largest step of 4 ns in the adc16 bench was tried as well (signoff sim of adc16 at tt and ss_cold,
2026-12-24): the codes and figures were the same and the run took the same 17.5 minutes, because the
error control, not the largest step, sets its time steps; it was not kept.
