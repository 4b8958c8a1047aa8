# Preamplifier: a charge dummy with its gate on x does not track

Before the element was redrawn with straight fingers, a dummy that puts no diffusion on x at all was tried on the schematic: a PMOS whose gate is x and whose source, drain and well are a line that swings from vdd to a level near vref at release, so that its channel charge leaves x as the element's arrives. The same was done on mid.

## Result

The release step (init_release, 10 ms after init opens) could not be nulled at three corners with one size. With only the element, the step read -5.5, -2.0 and -13.1 mV at tt, ss_cold and ff_hot; a 3/1 capacitor added +0.95, +0.06 and +3.6 mV. The line's low level was tried at vref and at a diode's threshold above vref.

## Cause

The element's charge on x is its channel charge between strong inversion and its subthreshold level in use, which follows the PMOS threshold against vref. The capacitor also moves its depletion charge and both overlaps over the whole swing of its line, which do not follow the threshold. Only a dummy whose channel lies on x tracks the element, so the dummy kept its place between x and a strip that it joins to x.
