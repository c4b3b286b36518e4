# Regulator: the end of boost was a 10 uA load release

In the first full start-up at tt the bleeder followed `normal`, which was RANGE or boost. When
boost ended in eco, 10 uA of bleeder current vanished at once while the pass device still
carried it, so VOUT rose at 0.1 V/us. The release clamp saw that slope, pulled G to VIN and
dragged X down to 0.25 V, and the eco loop then needed 30 us to bring X back. VOUT fell to
0.97 V, and the step at the end of boost was 230 mV instead of staying inside 1%.

Fix: `normal` now follows RANGE alone, so the bleeder, the normal leg of Rx and the clamp's
sense capacitor stay in eco while boost only raises the bias currents. With the bias step
alone the clamp still fired, because its threshold mirror moved faster than its sense diode.
A 3.6 pF capacitor on the clamp's bias mirror gate now slows that mirror by tens of
microseconds, and the end of boost moves VOUT by less than 2 mV at tt.
