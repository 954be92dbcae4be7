Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only, and the first
circuit and the plan revised after it were reviewed once each. Each finding below was checked against
the PDK data, the plan or a simulation, and the plan or the design was changed. No limit of the
specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 13/1.2 um unary source gives sigma(I)/I near 0.5%, so natural order already sits near the
       64.3 dBc NRZ floor and the median mapping gain stays under 3 dB.
     - fatal
     - Sources are counts of a 1-LSB unit of 0.45/0.7 um (0.32 um2). A unary cell is 16 units, near
       1.0% at tt. The array is sized for 0.75% to 1.3%.
     - row array_sigma_amp (64 cells, two seeds, every corner); later the mapping bench's gain_db.
   * - Binary sources scaled in W fall into other model bins and come out 9% to 24% low, giving about
       1 LSB of INL and DNL and a model that disagrees by several dB.
     - fatal
     - Every source, the IREF diode included, is a count of the same unit device.
     - ramp bench (ramp_inl at every corner, dnl_lsb printed); tone bench.
   * - A standard PMOS TIA input at a 0.65 V common mode leaves no tail headroom at ss_cold, because the
       pfet_01v8 threshold is near -1.0 V.
     - serious
     - The input pair and VCM were fixed by a DC sweep at ss_cold (benches/tia_sweep.sp). An NMOS pair at
       VCM = 1.0 V leaves the nfet_01v8_lvt mixer switches off at ss_cold, so the TIA has a pfet_01v8_lvt
       pair in its own well, tied to the tail, at VCM = 0.6 V.
     - tia bench at every corner (tail_margin_mv beside pm_deg and cm_pm_deg).
   * - The ramp had no start level. From VSS it reaches only about 0.2 V, no comparator flips and no
       count is produced.
     - serious
     - VCM and VRST come from one resistor string in the bias block, and the ramp resets to VRST.
     - sense bench, sensor_chain at every corner.
   * - The skew scale left out the odd harmonics caught by the 25% window and read the coupling network
       by magnitude. With a bleeder and series resistance, ff_hot reads under 15 ps.
     - serious
     - No bleeder, 2 kOhm loads and 25 pF coupling, series resistance under 100 Ohm, Rf in res_high_po,
       and S taken once from the tt sense run.
     - sense bench, sensor_skew and sensor_difference at every corner.
   * - With sigma up to 2% the I outputs leave the digitizer window at ss_cold and many dice saturate.
     - serious
     - sigma window of 0.75% to 1.3%, counts of 0 and 255 flagged, and a saturated die keeps natural
       order.
     - RTL tests of the saturation flags (tests/rtl/tb_sense.sv); saturated_pct with the model.
   * - Half an LSB (0.39 mV) is below the default reltol on nodes near 1.7 V, and a 950-MOSFET DAC with
       kit buffers on every bridge is too slow at tight tolerance.
     - serious
     - reltol = 1e-4 in the configuration, with a make target that reruns the ramp at 1e-5; bridges drive
       the latches through a series resistor; the ramp bench leaves out the idle sensor.
     - ``make tolerance`` (doc/tolerance.txt); CI prints its run time.
   * - While the LO is stopped the mixer-side plates float up with MEAS, and the first microsecond of a
       measurement is lost when the LO starts.
     - minor
     - The mixer holds the plates at VCM while SENSE_EN is low.
     - sense bench, whose runs start from the idle state with SENSE_EN rising inside the transient.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The 25 MHz drive was divided from CLK with no tie to the free-running LO. If the drive restarts
       for each measurement, successive cells are measured 90 degrees apart, so amplitude lands on I for
       one cell and on Q for the next.
     - serious
     - arrimap_sense waits for a rising edge of lo_sync, a bench marker locked to the LO, and resets its
       drive phase there. The bench places the drive edges in the middle of the LO90 and LO270 windows.
     - row rtl_unit_benches (tests/rtl/tb_sense.sv: measurements started in each LO clock period give
       the same drive phase); sense bench.
   * - Nothing sequences the 2fm measurements, and no output tells the LO source to change frequency.
     - serious
     - arrimap_control runs 15 chopped readings at fm, raises lo_sel once, waits a stated 1.5 us and
       eight whole lo_sync periods, runs 15 at 2fm and lowers lo_sel once. It alone drives lo_sel.
     - row logic_bench (an LO source that settles 1 us after each change: exactly two lo_sel edges and
       no time-out per calibration; a missing lo_sync ends in natural order with error); make sense-2fm
       (doc/sense_2fm.txt, tt).
   * - Settling judged against the end of the same 10 ns step hides a disturbance that decays with a
       4 ns time constant.
     - serious
     - After the 100 MS/s ramp the ramp bench holds every code for three clock periods and takes its
       static level there. Each step's 8 ns value is judged against that static level.
     - ramp bench (ramp_settling); tests/test_dacmeasure.py.
   * - The digitizer window left out the amplified TIA offset and the slower ramp at ss_cold, so a die
       with a few mV of TIA offset saturates a count.
     - serious
     - The ramp is sized to cover VCM +- 192 mV at every corner (5.4 pF, 1.8 mV per count at tt). The
       sense bench reads 392 mV over 256 counts at ss_cold. The sensor model draws TIA and comparator
       offsets per die from each mismatch sample's own offsets and takes each corner's ramp slope and
       window from its kick run, and a die with a saturated count keeps natural order.
     - row ramp_window (ramp rise over 256 counts at every corner, from the sense bench); row
       sensor_window_room; mapping bench (saturated_pct, 0 at every corner and sample); row logic_bench
       (a saturated count ends in natural order with error).

Review of the first circuit
---------------------------

The first circuit on transistors was reviewed against its own figures at the three corners. Each
finding was reproduced with a short testbench before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Q conversion gain of the mixer and TIAs is 19.9 mV/uA at tt, 24.0 at ss_cold and 15.7 at
       ff_hot against the ideal 45 mV/uA. The TIA has little loop gain at the LO harmonics, so the
       virtual ground fails above fm and part of the signal returns through the 2 kOhm loads, by an
       amount set by the TIA's speed at each corner.
     - serious
     - A 10 pF MIM across each TIA's inputs returns the harmonics (0.28 mV peak to peak at the Q inputs
       for 1 uA, from 2.5 mV). The gain then rose to 26.6 mV/uA at tt and moved +17% and -19% over the
       corners, set by the single-stage TIA's input impedance (about 4 kOhm differential, 2/gm of its
       pair). The TIA is now a two-stage Miller amplifier with an input impedance of 1 to 2 Ohm. The
       gain is 40.66 mV/uA at tt on the extracted array, 90% of the ideal, and moves +10.6% and -12.1%
       against +9.7% and -10.5% for Rf. The coupling capacitors against the 2 kOhm loads take the rest.
     - chain bench (conversion gain and rotation at every corner); sense rows.
   * - The skew scale S was taken from the tt sense run, so skew_ps at tt read 20.0 ps by construction
       with 43% of the ideal signal.
     - serious
     - S is the ideal 0.63 mV/ps scaled by the chain bench's Q gain at tt against its ideal, so the sense
       run checks the array, the drive and the skew path on its own at every corner.
     - sensor_skew at every corner, tt included.
   * - code_dq is a difference of four single-ended counts, each off by up to one count. It read exactly
       4 at tt and ss_cold and 0 at ff_hot, where the comparators kicked the TIA outputs by 3 to 4 mV.
     - serious
     - Chopping: arrimap_sense takes a chop input, which swaps the drive at fm and moves it one CLK later
       at 2fm, and the sense bench reads each skew as a chopped pair, which doubles the signal and
       cancels static offsets. The kick was mostly not the comparators': the ramp's source current
       flowed into VRST during reset, and VCM, VRST and every TIA output fell by about 3 mV at the
       release of the ramp. The ramp now steers that current to VSS during reset, and each comparator
       input carries a neutralising copy of its device on the inverted clock. kick_mv is 0.07 to 0.17 mV.
     - sensor_chain at every corner; kick bench (row comparator_kick).
   * - Cell 0's latch clock CLKT drove one latch through 100 Ohm while CLK drove nineteen, so cell 0
       switched a few ps early and the unskewed run read -4.3 mV on Q.
     - minor
     - CLKT carries the clock stages of the other 18 latches and the same 100 fF of wire as CLK, in the
       top level, and the skew is set as a parameter of the shared clock include.
     - sense bench (vq_idle_mv of the unskewed run).
   * - The three sense runs took nearly all of a 54-minute CI run, and an extracted array and a second
       measurement would add to them.
     - serious
     - The sense bench runs its four measurements (unskewed and skewed, chop low and high) as four ngspice
       processes, and the ramp bench its two ramp halves and two static halves. The extracted array's
       parallel units are merged into one instance each (m = mult = units), which keeps its simulation
       as fast as the schematic. Each measurement still costs about 11 CPU minutes per simulated
       microsecond, so CI stays above its 45-minute aim (see the design notes).
     - CPU table in the design notes; .ci/run prints its time.

Review of the revised plan
--------------------------

The plan as revised after the first circuit was checked again by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Chopping by a swapped drive delays the 25 MHz drive by 20 ns, a full period at 2fm, so the two
       2fm readings cancel their own signal and the sorter works on noise in two of its four dimensions.
     - serious
     - The chop input swaps the drive at fm and moves it one CLK (10 ns) later at 2fm.
     - row rtl_unit_benches (tests/rtl/tb_sense.sv checks both shifts); row logic_bench (a cell whose
       turn-on is later than its turn-off gives a nonzero 2fm vector of the sign that the Fourier
       series gives); make sense-2fm (5.84 mV of chopped 2fm Q for a 20 ps later turn-on at tt,
       doc/sense_2fm.txt).
   * - With the gain fixed, ff_hot reads about 5.3 counts for 20 ps (Rf 12% low, ramp 17% longer), short
       of the 6 counts that a difference of four floored counts needs.
     - serious
     - The count comes from chopping, which doubles it.
     - sensor_chain at every corner.
   * - A second measurement in the sense deck doubles its 50 CPU minutes a corner, and a full-conversion
       mismatch row adds about 300 CPU minutes.
     - serious
     - The sense measurements run as separate processes, the idle-offset row is a short run with a
       bisection of each comparator, and the design notes keep a CPU table per bench and corner.
     - CPU table in the design notes; .ci/run prints its time.
   * - S taken from the tt sense run makes skew_ps at tt 20.0 ps by construction.
     - serious
     - S is the ideal 0.63 mV/ps scaled by the chain bench's Q gain at tt against its ideal 45 mV/uA.
     - sensor_skew at every corner, tt included.
   * - The sigma(I)/I band of 0.75% to 1.3% fails at ss_cold on landing.
     - serious
     - The lower bound (0.75%, for the mapping gain) holds at every corner, and the upper end is what
       the digitizer window holds beside the measured offsets at full sensor gain.
     - rows array_sigma_amp and sensor_window_room, with two fixed seeds at every corner.
   * - The blocks table still gave VRST = VCM - 128 mV and 1 mV per count.
     - minor
     - The table follows the built ramp. The window must cover VCM +- 192 mV at every corner, and the
       string drop moves with the resistor corner, so VRST now sits 217 mV below VCM at tt (196 to
       237 mV over the corners) and the ramp rises at least 440 mV over 256 counts.
     - rows ramp_window, window_below_vcm and window_above_vcm.
   * - A 60 dB DC gain fails at ff_hot (59.6 dB), although the virtual ground it leaves costs under 1%
       of conversion gain.
     - minor
     - The TIA bench prints dc_gain_db and the virtual-ground impedance vg_ohm. The DC gain was not the
       limit: the single-stage TIA's 2/gm term (about 4 kOhm) was, and it cost 41% of the conversion
       gain at tt. The two-stage TIA has 105.8 dB at ff_hot and 1 to 2 Ohm of virtual ground.
     - tia bench; chain bench.

Review of the drawn array and of the plan for the remaining work
----------------------------------------------------------------

After the array was drawn, one reviewer read the circuits and benches and ran the short benches at one
corner, one ran the sense bench at tt and read its waveforms, and one worked the plan for the model,
the mapping, the logic and the flow through the CPU table and the built RTL by hand. The 40 MHz
spectrum was recomputed from the ``make demo`` run of a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI time. The 2fm sense run at three corners (about 250 CPU minutes), a circuit fault that only the
       sense rows catch (another 250, since a fault reruns its row at every corner) and a mapping bench
       that reruns the full timing bench twice per sample bring the run to about 1200 CPU minutes,
       150 to 166 minutes on eight cores, past the 120 minutes after which a CI run does not land.
       Memory is near the machine's 23 GB already.
     - fatal
     - CPU is budgeted like power, about 700 CPU minutes and 20 GB in all. The 2fm run is a make target
       whose figures are recorded in doc/sense_2fm.txt. The circuit fault names a short own row, the
       sensor-model bench, which passes the chain bench's gain and rotation through the sensor model.
       The mapping bench takes sigma_t from one 32-cell run per sample and runs its decks one after the
       other, and the block decks use the KLU solver, which halves the timing deck. Both tones run as
       two halves of their records. The benches' ngspice processes share one slot per core, the
       longest runs first, and the chain deck bypasses the static array's devices. No fault names a
       sense, ramp, nyquist, tone or mapping row.
     - .ci/run prints its wall time; the design notes keep CPU minutes and peak memory per bench and
       corner.
   * - SFDR was read from the mean of each clock period, which drops the hold's sinc and folds the
       images back. The 40 MHz tone at tt read 57.84 dBc that way and 56.52 dBc from the spectrum of
       its continuous output over the same record, so a model that sums the edge train's Fourier series
       would disagree by about 1.3 dB with no modelling error.
     - serious
     - Every SFDR, transistors and model alike, is the fundamental over the largest other bin from 1 to
       N/2 of the continuous output's spectrum over the coherent record. The waveform is integrated
       exactly between the simulator's points.
     - tests/test_dacmeasure.py (a held tone with edges and a delay against its analytic spectrum,
       which period means miss by more than 1 dB); rows nyquist_sfdr and model_agreement.
   * - The 5.08 MHz agreement row cannot see timing. Fed with single-ended OUTP delays (607 and 455 ps
       at tt), a model carries a 152 ps rise-fall difference, whose second harmonic sits at -59.7 dBc
       at 5 MHz, under the quantization spurs, but at -41.8 dBc at 40 MHz.
     - serious
     - The model's delays come from the differential output current of a unary cell (cell-delay
       testbench). An own row compares model and transistors on the 40 MHz tone within 3 dB, with the
       largest spur's bin printed for both.
     - nyquist bench (model_sfdr_dbc, agree_db, spur_bin, model_spur_bin); row model_agreement_40mhz.
   * - arrimap_sense drove lo_sel as busy and harmonic together, so it fell after every reading. A 2fm
       batch of 30 readings switched the LO 60 times, and each reading allowed only its wake and sync
       time (800 ns) for lo_sync, so an LO source that needs 1 us to settle failed every 2fm reading.
     - serious
     - arrimap_control alone drives lo_sel. It raises it once before the 2fm batch, holds it through
       the batch, and starts the first 2fm reading only after a stated settling time with lo_sync seen
       over several periods.
     - logic bench with an LO source that settles in 1 us (exactly two lo_sel edges, no sync time-out).
   * - The TIA's common-mode loop has 4.4 dB of gain margin at ss_cold with the mixer open, and a
       20 uA, 0.4 ns common-mode kick rings at 123 MHz with a damping ratio near 0.25.
     - serious
     - Open. At least 10 dB of gain margin on both loops in both mixer states, printed by the tia bench
       beside the overshoot of a common-mode step.
     - signoff/pending (tia_gain_margin).
   * - The comparators see each TIA output's common mode, which dips about 110 mV at every LO edge.
       Decisions alternate between I-window and Q-window instants, so every count falls on a grid of
       two and chopping adds the error: code_dq read 16 at tt for about 11 from the voltages.
     - serious
     - Open. A low-pass of 100 to 160 ns between each TIA output and its comparator, or decisions at a
       quiet instant late in the LO window.
     - signoff/pending (count_grid).
   * - The off half's switch drain charges through the off cascode's subthreshold current, so the
       turn-on delay grows about 13 ps per doubling of the off time, a data-dependent error that no
       reordering removes, which the timing bench leaves out.
     - serious
     - Open for the array: a keep-alive current in each switch half. Meanwhile the model carries the
       dependence, taken from the cell-delay testbench at the same corner.
     - cell-delay testbench (dwell_ps in the nyquist and tone benches); signoff/pending (keep_alive).
   * - CLKT's load still had the latch's old 0.84/1.68 um clock inverters while the latch has
       1.68/3.36 um, so cell 0 switched 5.8 ps early at tt.
     - minor
     - The load is 18 copies of the latch itself, as one instance with m = 18, so it follows every
       change of the latch. A scratch testbench with 19 latches on CLK against one latch and the load
       on CLKT (tt, PDK library) reads 0.00 ps between the two clocks and the two gates, against
       -5.03 and -5.86 ps with the old load.
     - sense bench (vq_idle_mv of the unskewed run); nyquist.
   * - The fullscale bench fed IREF through 1 MOhm from VDDA where the other benches use 5 MOhm, about
       1% more reference current.
     - minor
     - The fullscale bench uses the same reference source as the others.
     - row full_scale_current and array_full_scale_current.
   * - The datasheet omitted the lo_sync, LO and logic clock phases the sensor needs, and gave the TIA
       common-mode margin with the mixer open.
     - serious
     - Phases and sign given. The table writer keeps each row's worst repeated figure.
     - datasheet_table tests.
   * - The documents called the routed logic unshown against the logic clock's 5 ns, though their
       flow run puts its worst path about 2.6 ns late.
     - minor
     - The documents say that it misses.
     - signoff/pending (logic_output_budget).
