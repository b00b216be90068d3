Memory cascode out of saturation on the real doubler input
==========================================================

With the doubler as the load, the hold error at ss_cold was 40 nA while typical and ff_hot met the
limit.
The held current fell short of the sampled one by up to 64 nA at the top of the range.
The doubler input, and with it the memory terminal D while holding, rises to 0.62 V at midscale and
0.73 V at 11 uA at ss_cold, about 0.1 V above the stand-in's level, so the memory cascode kept
only 14 mV of saturation margin and the drain of Mm followed D by 8 mV.
A longer cascode (24 um by 0.6 um in place of 16 um by 0.4 um) raised its gain but not its margin.
The Vref replica resistor now sets VS 0.09 V below VDDA instead of 0.12 V, and the cascode gate
replica resistor was shortened so that the cascode gate sits about 25 mV higher.
The margins at ss_cold became 71 mV for Mm and 39 mV for the cascode, and the hold error fell to
29 nA.
A drop of 0.105 V gave only 32 nA at ss_cold.
At 0.09 V the follower's operating point at ff_hot settled with M4 fully on, because the held
gates have no DC path at time zero, and the transient then stopped at the first sample.
The testbenches now sample during the first 20 ns, which removed that state.
Note that the smaller drop leaves M4 only 65 mV in the low half of a 50 mV ripple.
