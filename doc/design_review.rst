Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. Each finding
below was checked against the PDK data or the plan, and the plan or the design was changed. No limit of
the specification was eased.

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
     - ``make sigma`` (doc/array_sigma.txt); later the mapping bench's sigma_amp_pct and gain_db.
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
     - arrimap_sense has a harmonic input and a lo_sel output. The sequencer that runs 15 cells at each
       frequency with a settling wait after the change is not built yet.
     - pending (control, sense_2fm).
   * - Settling judged against the end of the same 10 ns step hides a disturbance that decays with a
       4 ns time constant.
     - serious
     - After the 100 MS/s ramp the ramp bench holds every code for three clock periods and takes its
       static level there. Each step's 8 ns value is judged against that static level.
     - ramp bench (ramp_settling); tests/test_dacmeasure.py.
   * - The digitizer window left out the amplified TIA offset and the slower ramp at ss_cold, so a die
       with a few mV of TIA offset saturates a count.
     - serious
     - The ramp is sized to cover VCM +- 192 mV at every corner (5.7 pF, 1.7 mV per count at tt). In the
       whole macro it still falls short at ss_cold (372 mV against 384 mV), which is pending. TIA and
       comparator offsets per die and the corner's ramp slope go into the sensor model when it is built.
     - row ramp_window (ramp rise over 256 counts at every corner, from the sense bench); pending
       (sensor_model_offsets).
