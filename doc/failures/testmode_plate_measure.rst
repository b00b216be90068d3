Test-mode bench lost its bootstrap plate readings
=================================================

The first whole-circuit run in test mode gave its ITEST readings but no bootstrap plate voltages,
and ngspice reported an error that voids the run under sign-off. The plate voltage was measured as
``find v(ta)-v(ba)``, and the measure command takes one vector, not an expression of two.

The difference is now formed with ``let`` in the transient plot first and the measure reads that
vector.
