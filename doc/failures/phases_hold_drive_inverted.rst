Hold drive of the phases cell inverted
======================================

In the first hold run the held current read almost zero and the sampled current was wrong.
The hold drive HLDA was high whenever HOLD_A was low, so the memory terminal was joined to the
doubler input while it sampled, and cut off from it while it held.
The inverter chain after the break-before-make gate had its two outputs named the wrong way round.
The true output of the gate now drives HLDA and its complement drives HLDAB, the same for memory B.
