Design review findings
======================

The plan was broken against concrete cases before any circuit was drawn, and again
later against start-up, brown-out and load-release sequences. Each finding below held
for the plan. The table keeps the failing case, how bad it is, what the design does about
it, and the bench or run that covers it now. Figures named in the last column are in the
README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The current-buffer capacitor Cc closes a second loop (VOUT, Cc, CMP, mirror, X,
       driver, G, pass device, VOUT) whose gain follows the load from about 30 uS to
       20 mS. Above gmc/Cc it is two integrators, and with X purely capacitive its
       poles sit in the right half-plane at every load.
     - blocks every transient row
     - A grounded Cx at X with a series damping resistor Rx turns the local loop back
       into one integrator. Rx is switched to a fifth in normal range, where G2 is
       largest.
     - loop bench, CMP break (pm_eco_cmp_deg, pm_normal_cmp_deg, zeta_local_eco,
       zeta_local_normal)
   * - R2
     - A loop bench that breaks only FB leaves the local loop closed and reads a healthy
       margin while the closed-loop poles are unstable.
     - false pass on the pm rows
     - The loop bench breaks FB and, separately, the Cc path at CMP, each by double
       injection, and prints the smaller margin.
     - loop bench (pm_eco_deg, pm_normal_deg)
   * - R3
     - With CMP on the X side of the folded cascode the local loop is positive
       (VOUT up, CMP up, cascode current down, X up) and latches.
     - blocks every row
     - CMP is the NMOS cascode source on the mirror-diode side, taken on the cascode
       side of CH2 so the sign holds in both chopper phases.
     - loop bench in both held phases, and the regulate bench
   * - R4
     - VOUT slews at I_tail/Cc, not at the folding current over Cc, so the eco ramp
       alone takes about 210 us at ss_cold, and charging Cx from ground adds more.
     - blocks start-up at ss_cold
     - The logic holds the bias at normal strength (boost) until 12 clock periods
       after the bias runs, and X is parked at a driver-replica level while the bias
       is off.
     - startup bench (startup_us)
   * - R5
     - Without a power-on reset the READY counter starts in any state on a supply ramp
       with EN tied high, and READY can rise while VOUT is near zero.
     - READY false
     - The logic is reset by bias_ok and releases through a two-flop synchroniser.
     - startup bench (ready_us against startup_us). The logic's reset test is not
       built yet and is listed as pending.
   * - R6
     - After a 200 uA to zero release in eco the diode lifts G only by mirroring its
       charge into VOUT, and only the 1.2 uA divider discharges the excess.
     - blocks function if read soon after a release
     - An active pull-up on G in the driver.
     - regulate bench (worst_mv, release_eco_mv)
   * - R7
     - The amplifier's noise share cannot be met with near-weak-inversion sinks and
       mirror.
     - degrades the stretch row
     - The noise row is a stretch row and is printed with its figure.
     - model bench, not built yet (pending)
   * - R8
     - The CPU budget undercounted the chopped transients and the full-top supply ramp.
     - CI time
     - biasstart simulates the bias alone. The settled benches start from an operating
       point with the logic past READY and its clock gated.
     - CI run time, recorded in the README
   * - R9
     - A release to zero lets X fall only at the folding current over Cx, so the pass
       current lags the load and the excess charge lifts VOUT towards VIN. A check that
       reads only settled levels never sees it, in eco (200 uA to 0) or in normal
       (3 mA to 0).
     - blocks function (VOUT overshoot)
     - A clamp in the driver senses the VOUT slope through a small capacitor and, while
       VOUT rises faster than about 8 mV/us, pulls G to VIN and X down into a driver
       replica, which lets go near the no-load level. The regulate bench reads the peak
       after each release.
     - regulate bench (release_peak_mv, a row of the project's own, 180 mV)
   * - R10
     - bias_ok only shows that the core runs. On a slow supply ramp with EN tied high
       boost ends and READY rises while VIN is still too low to regulate, and a
       brown-out to 1.1 V leaves READY high.
     - READY false
     - Not built yet: bias_ok should also require VIN high enough to regulate, and a
       full-regulator ramp and brown-out bench should check VOUT and READY.
     - pending (supply-ramp-bench)
   * - R11
     - EN released X and G before the bias ran, so the driver, parked near threshold,
       charged VOUT towards VIN with no loop in control.
     - VOUT overshoot at start-up
     - The amplifier and the driver are enabled by bias_ok, not by EN. bias_ok waits for
       the bias lines to settle, and X parks just below the driver's no-load level.
     - startup bench (overshoot_mv, a row of the project's own, 60 mV)
