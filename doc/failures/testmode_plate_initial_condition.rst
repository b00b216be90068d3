Empty bootstrap plates stopped the operating point at ss_cold
=============================================================

The test-mode bench starts the bootstrap capacitors of both memories empty. With both plates of
each capacitor set to 0 V, the operating point failed at ss_cold (gmin and source stepping and the
transient operating point all gave up) and failed once in four runs at typical. With both plates
set to VDDA it still failed at ss_cold.

A top plate at VSS forward-biases the well of the recharge PMOS, and a bottom plate forced away
from VSS fights its discharge switch. Only the top plates are now set to 0 V. The bottom plates
sit at VSS by themselves while the switches are open, so each capacitor still starts at 0 V, and
the operating point converges at tt, ss_cold and ff_hot.
