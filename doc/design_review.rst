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
       into one integrator. In normal range, where G2 is largest, Rx drops to 10 kOhm
       and an NMOS gated by X lowers it further as the load grows.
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
     - bias_ok now also requires VIN above about 1.30 V and VREF above about 0.5 V (see
       R17).
     - supply bench (supply_ramp_ready, brownout_ready, vref_late_ready)
   * - R11
     - EN released X and G before the bias ran, so the driver, parked near threshold,
       charged VOUT towards VIN with no loop in control.
     - VOUT overshoot at start-up
     - The amplifier and the driver are enabled by bias_ok, not by EN. bias_ok waits for
       the bias lines to settle, and X parks just below the driver's no-load level.
     - startup bench (overshoot_mv, a row of the project's own, 60 mV)
   * - R12
     - Chopped output error at ss_cold and 1.45 V was 11.4 mV as mean and 3 sigma. The
       chopper worked; what remained was the PMOS cascodes' mismatch, made large because
       the mirror sat in triode (Vsd 0.1 V).
     - blocks output_error
     - The PMOS cascode gate comes from a replica inside the amplifier, which gives the
       mirror about 0.27 V of headroom at ss_cold and 1.45 V. See
       doc/failures/ea-cascode-residual.md. Still open at ff_hot: the replica's drop grows
       with temperature, the diode-side cascode sits in triode there, and output_error read
       7.66 mV at ff_hot and 1.95 V in the CI run of 6584197; no replica length serves
       both ends (doc/failures/ea-cascode-triode-ff-hot.md, signoff/pending).
     - error bench (output_error) at every corner and supply; ea_offset on the drawn
       amplifier
   * - R13
     - The held offset was about 15 mV sigma at VOUT, because the weak-inversion sinks
       and mirror carry three to four times the pair's current. Eco ripple is that
       offset chopped and integrated by the loop.
     - blocks ripple
     - Sinks and mirror are five degenerated legs a side, four of them switched in at
       their drains while strong is high, so the current density is the same in both
       ranges; the pair is four times larger. See doc/failures/ea-held-offset.md. Still
       open in the mismatch tail: 17.0 mV at ff_hot, sample 9, in the CI run of 6584197
       (doc/failures/ea-eco-ripple-offset-ramp.md, signoff/pending).
     - ripple bench; error_held (stretch)
   * - R14
     - In the dead time every CH2 and CH3 switch was open, the folding nodes fell and X
       jumped at every clock edge: about 60 mV of spikes on VOUT at 3 mA.
     - degrades normal-range ripple
     - CH2 and CH3 run on the complementary phases, so both conduct while CH1 is open,
       and the dead time is a few nanoseconds. See doc/failures/clk-ch2-ch3-overlap.md.
       Still open at ff_hot on the extracted amplifier: 28.7 mV in the CI run of 6584197,
       9.7 mV on the schematic, falling as the diode-side cascode leaves triode
       (doc/failures/ea-cascode-triode-ff-hot.md, signoff/pending).
     - ripple_normal bench (own row, 15 mV)
   * - R15
     - Benches at default tolerances showed false jumps of X at clock edges, and several
       read levels before the loop had settled.
     - false failures and false passes
     - Every chopped bench was run at reltol 1e-4 and with half the step at tt and
       ss_cold, and read windows start after the slowest time constant.
     - doc/convergence.md
   * - R16
     - Some runs started in a false operating point (VOUT near -3 V or above VIN), and a
       core that was off with EN and VIN steady stayed off.
     - blocks output_error and ripple; a dead regulator in the field
     - The start-up detector is a weak pull-up against two core units that fires whenever
       the core is off. The settled benches take their operating point with EN low and
       enable the regulator at 1 us. See doc/failures/bias-startup-dead-core.md and
       doc/failures/ldo-false-operating-point.md.
     - biasstart (dead-core case, bias_start); every run of the sign-off gives a value
   * - R17
     - bias_ok did not look at VIN or VREF, so READY could rise with VOUT at zero on a
       supply ramp, a brown-out or a late reference.
     - READY false
     - A VIN divider against a Vgs-plus-PTAT level (about 1.29 V rising, 40 mV of
       hysteresis) and a VREF comparator gate bias_ok. See
       doc/failures/bias-supply-monitor-headroom.md.
     - supply bench (supply_ramp_ready, brownout_ready, vref_late_ready)
   * - R18
     - A change of RANGE under load dropped VOUT to 0.84 V and rang for 55 us.
     - blocks use of the range pin under load
     - Line capacitors on the bias lines and a slow edge on normal, so the idle legs'
       charge does not kick the cascodes. See doc/failures/bias-range-step-charge.md.
     - range_change bench (own row, 60 mV)
   * - R19
     - The release clamp fired on VOUT's slope alone, so it also fired on the recovery
       after a collapse and pulled G up again.
     - a dead regulator in the field
     - The clamp is held off while FB is below VREF. An overload boost in the amplifier
       keeps X up when CMP is pulled below ground. See doc/failures/drv-clamp-on-recovery.md
       and doc/failures/ea-overload-collapse.md.
     - overload bench (overload_recovery, own row, 200 us)
   * - R20
     - Transistor-level flops counted only at tight tolerances, which made CI take about
       50 minutes, and a miscounting logic could leave boost high in iq.
     - degrades CI time; risks a wrong iq figure
     - The row benches run the logic as XSPICE gates typed out from the synthesized
       netlist; iq and ctrl_count keep the transistor netlist, and iq checks boost low.
     - ctrl_count bench (ctrl_boost_periods, ctrl_ready_periods); CI time in the README
   * - R21
     - At 1.45 V and 3 mA at ss and ff at 85 C, X near 0.9 to 0.95 V leaves the X-side PMOS cascode 58 to 100 mV, because the replica drop is PTAT and the headroom grows with temperature; the output resistance at X falls about tenfold. (fresh reading of the changed plan)
     - may fail dropout at the hot crossings
     - Open. A replica drop with less PTAT share is the suggested fix.
     - make crossings (ss_hot, ff_hot at 1.45 V); not yet run at the hot crossings
   * - R22
     - The range switch and the end of boost move strong at once, while the bias currents follow over about 1 us, so vcp_l moves 0.3 to 0.45 V and the mirror drops out or dumps into X. (fresh reading of the changed plan)
     - degrades; may disturb start-up
     - Open. A slow edge on strong, like normal's, is the suggested fix.
     - range_change and startup benches at every corner
   * - R23
     - A dip of VIN below about 1.25 V or of VREF below about 0.5 V for a few microseconds drops bias_ok and turns the regulator off, with a full restart. (fresh reading of the changed plan)
     - degrades (the always-on domain is lost on a glitch)
     - Open. A deglitch on the falling edge of both monitors is the suggested fix.
     - not yet tested
   * - R24
     - The release clamp's FB comparator is a small single stage whose offset is estimated at 25 to 30 mV at FB (3 sigma), so it can fire on a recovery near 1.2 V or act late on a release. (fresh reading of the changed plan)
     - degrades
     - Open. A larger pair with a built-in positive offset is the suggested fix.
     - not yet tested over mismatch
   * - R25
     - The overload boost's threshold on CMP moves from -0.21 V (ff_hot) to -0.37 V (ss_cold), near where CMP's junctions start to conduct when hot. (fresh reading of the changed plan)
     - note
     - Open. A guard ring around the CMP devices and a threshold that does not move with corners are the suggested fixes.
     - loadstep at every corner
   * - R26
     - The start-up detector's pull-up is strongest at ff, -40 C and 1.95 V (126 nA against about 150 nA from two core units). (fresh reading of the changed plan)
     - degrades (possible start-up hang)
     - Open.
     - make crossings (ff_cold, biasstart)
   * - R27
     - CH2 and CH3 overlap for 2.6 to 7.6 ns at each edge, and the two phases' dead times differ. (fresh reading of the changed plan)
     - note
     - None needed; the two delay chains are kept alike.
     - ripple_normal and output_error, chopped against held
   * - R28
     - The row benches drive boost from XSPICE gates whose bridges do not follow VIN, and every settled bench starts with EN low over false operating points whose reachability in silicon is not shown. (fresh reading of the changed plan)
     - degrades confidence
     - Open. ctrl_count and iq keep the transistor logic.
     - ctrl_count at every corner
   * - R29
     - With the drawn amplifier extracted, the local loop through Cc kept a flat gain of about Rx times the driver's gain above Cx's corner and crossed near 10 MHz at 3 mA, among the amplifier's wiring poles: 2.9 deg at tt. (clean-clone CI run of 600fa75)
     - blocks (normal range rings at full load)
     - Rx back to 34 kOhm in eco (doc/failures/ea-layout-local-loop.md); in normal, the load-tracking Rx of R31.
     - loop bench at every corner, ripple_normal, regulate
   * - R30
     - At ss_cold and 1.45 V the amplifier's mirror legs sat at the edge of triode, so the PMOS cascodes' mismatch reached X unchopped: output_error -6.17 mV. (clean-clone CI run of 600fa75)
     - blocks (output error)
     - Replica segments 8% longer (doc/failures/ea-mirror-headroom.md). A headroom that follows the legs' saturation voltage is still open for ea_offset.
     - error and ea_offset at every corner
   * - R31
     - At 3 mA, ss_cold and 1.95 V the local loop through Cc had 38.7 deg: out of dropout, G2 Rx is largest. (loop bench at both ends of the rail, c0f18ac)
     - blocks pm_normal
     - Normal Rx follows the load through an NMOS gated by X (doc/failures/ea-local-loop-top-of-rail.md).
     - loop bench at 1.45 and 1.95 V; crossing ss_room
   * - R32
     - Start-up overshoot at ff_hot read 49 mV at trtol 7 and a 200 ns step, where the first rise after EN peaks; converged it is 101.4 mV. (startup bench, 165f09a)
     - misleads the datasheet
     - startup runs at trtol 1, reltol 1e-4 and 100 ns; the row is pending.
     - startup at every corner; doc/convergence.md, sixth round
