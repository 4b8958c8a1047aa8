# logic: trim moved on the clock edge that released init

The Icarus self-check (make -f mk/logic.mk rtl-test) flagged a trim change after init fell in every case where the neighbour code lost. trim went back to the chosen code on the same clock edge as init fell, because the last window's decision and the release of init were made in the same state.

A state was added between them, so trim has its final value one clock before init falls.
