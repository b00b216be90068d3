Test mirror cascodes differed from the doubler's
================================================

The test-pin error at 1 uA was 2.5 % at typical and 4.7 % at ss_cold.

The test mirror's copy used 1 um cascodes while the doubler's input had moved to 0.5 um, so the
copy's main devices worked at a different drain voltage from the input units.

The copy now uses the doubler's cascode exactly. The error at 1 uA is 1.5 % at typical, 0.8 % at
ss_cold and 1.2 % at ff_hot.
