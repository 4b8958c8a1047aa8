# preamplifier: the final pair sees a different element from use

The calibration counts its final pair with init open and short still asserted. Inside the preamplifier the out-side gate of the element follows NOR(init, short), so it stays held on until short opens. During the final pair x therefore hangs on the x-side device alone, with twice the conductance of the two devices in series that it sees after done, and the output carries about half the share of the OTA offset that it carries in use (a review of the changed plan worked 0.37 against 0.74 mV at ff_hot for a 1 mV offset).

The offset bench now reads the output in that state as a third operating point (init open, short asserted), and the model holds it through the final pair, so the residual judged after done includes the difference. Releasing the out-side gate with init, a few clocks after the x side, would make the two states one; it changes the drawn core and is not made yet.
