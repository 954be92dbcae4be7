// Real-number model of the Arrimap DAC: edge-train spectrum, sensor readings and mapping over seeds.
module arrimap_model #(
  parameter int UNARY_BITS = 4,
  parameter int BINARY_BITS = 4
);
  import arrimap_model_pkg::*;

  localparam int UNARY = (1 << UNARY_BITS) - 1;
  localparam int SLOTS = UNARY + BINARY_BITS;
  localparam int CODE_FULL = (1 << (UNARY_BITS + BINARY_BITS)) - 1;
  localparam real UNIT_WEIGHT = real'(1 << BINARY_BITS);

  // PARAMETER FILE
  real values [string];
  bit known [string];
  bit failed = 1'b0;

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_name(string text);
    byte character;
    if (text.len() == 0) return 1'b0;
    for (int index = 0; index < text.len(); index++) begin
      character = text.getc(index);
      if (!((character >= "a" && character <= "z") || character == "_" || (index > 0 && is_digit(character))))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // sign, digits, optional fraction, optional exponent, and nothing else
  function automatic bit is_number(string text);
    int index = 0;
    int digits = 0;
    int length = text.len();
    if (index < length && (text.getc(index) == "+" || text.getc(index) == "-")) index++;
    while (index < length && is_digit(text.getc(index))) begin index++; digits++; end
    if (index < length && text.getc(index) == ".") begin
      index++;
      while (index < length && is_digit(text.getc(index))) begin index++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (index < length && (text.getc(index) == "e" || text.getc(index) == "E")) begin
      index++;
      digits = 0;
      if (index < length && (text.getc(index) == "+" || text.getc(index) == "-")) index++;
      while (index < length && is_digit(text.getc(index))) begin index++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return index == length;
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text.getc(first) == " " || text.getc(first) == "\t")) first++;
    while (last >= first && (text.getc(last) == " " || text.getc(last) == "\t" || text.getc(last) == "\n"
                             || text.getc(last) == "\r")) last--;
    return (last < first) ? "" : text.substr(first, last);
  endfunction

  function automatic void fail(string message);
    $display("error: %s", message);
    failed = 1'b1;
  endfunction

  task automatic read_parameters(string path);
    int file = $fopen(path, "r");
    string line, name, value;
    int split, number = 0;
    if (file == 0) begin
      fail($sformatf("cannot open parameter file '%s'", path));
      return;
    end
    while ($fgets(line, file) > 0) begin
      number++;
      line = trimmed(line);
      if (line.len() == 0 || line.getc(0) == "#") continue;
      split = -1;
      for (int index = 0; index < line.len(); index++)
        if (line.getc(index) == "=" && split < 0) split = index;
      if (split <= 0) begin
        fail($sformatf("line %0d is not 'name = value': %s", number, line));
        continue;
      end
      name = trimmed(line.substr(0, split - 1));
      value = (split + 1 < line.len()) ? trimmed(line.substr(split + 1, line.len() - 1)) : "";
      if (!is_name(name) || !is_number(value)) begin
        fail($sformatf("line %0d is not 'name = number': %s", number, line));
        continue;
      end
      if (values.exists(name)) begin
        fail($sformatf("line %0d repeats '%s'", number, name));
        continue;
      end
      values[name] = value.atoreal();
    end
    $fclose(file);
  endtask

  function automatic real lookup(string name);
    known[name] = 1'b1;
    if (!values.exists(name)) begin
      fail($sformatf("parameter '%s' is missing", name));
      return 0.0;
    end
    return values[name];
  endfunction

  function automatic int whole(string name, int low, int high);
    real value = lookup(name);
    if (value != $floor(value) || value < real'(low) || value > real'(high)) begin
      fail($sformatf("parameter '%s' = %g must be a whole number from %0d to %0d", name, value, low, high));
      return low;
    end
    return int'(value);
  endfunction

  function automatic real positive(string name);
    real value = lookup(name);
    if (!(value > 0.0)) fail($sformatf("parameter '%s' must be positive", name));
    return value;
  endfunction

  function automatic real at_least_zero(string name);
    real value = lookup(name);
    if (value < 0.0) fail($sformatf("parameter '%s' must not be negative", name));
    return value;
  endfunction

  // A parameter that may be left out, for listings that only the plots ask for
  function automatic int optional_whole(string name, int absent, int low, int high);
    if (!values.exists(name)) begin
      known[name] = 1'b1;
      return absent;
    end
    return whole(name, low, high);
  endfunction

  task automatic list_spectrum(string order);
    for (int bin = 1; bin <= top_bin; bin++) begin
      figure($sformatf("%s_re_%0d", order, bin), spectrum_re[bin]);
      figure($sformatf("%s_im_%0d", order, bin), spectrum_im[bin]);
    end
  endtask

  task automatic refuse_unknown();
    foreach (values[name])
      if (!known.exists(name)) fail($sformatf("unknown parameter '%s'", name));
  endtask

  function automatic void figure(string name, real value);
    $display("%s = %.10g", name, value);
  endfunction

  // RECORD
  int samples;
  int top_bin;
  real period_s;
  real lsb_current_a;
  real pole_hz;
  real mean_rise_s;
  real mean_fall_s;
  real dwell_s;                 // turn-on delay growth per doubling of the off time before it
  real dwell_off_s;             // turn-off delay growth per doubling of the on time before it
  int codes [];

  // Per slot and bin, the sums of exp(-j 2 pi k n / N) over the slot's turn-on edges (with the dwell
  // phasor of each edge) and over its turn-off edges
  real on_re [], on_im [], off_re [], off_im [];

  // Cell currents and delays; unary cells first, then the binary cells from the LSB up
  real cell_current [SLOTS];
  real cell_rise [SLOTS];
  real cell_fall [SLOTS];
  real spectrum_re [], spectrum_im [];

  function automatic int tone_code(int sample, int bin);
    real middle = real'(CODE_FULL) / 2.0;
    real code = $floor(middle + middle * $sin(2.0 * PI * real'(bin) * real'(sample) / real'(samples)) + 0.5);
    return (code < 0.0) ? 0 : (code > real'(CODE_FULL)) ? CODE_FULL : int'(code);
  endfunction

  function automatic bit slot_on(int slot, int code);
    if (slot < UNARY) return (code >> BINARY_BITS) > slot;
    return ((code >> (slot - UNARY)) & 1) == 1;
  endfunction

  function automatic real slot_weight(int slot);
    return (slot < UNARY) ? UNIT_WEIGHT : real'(1 << (slot - UNARY));
  endfunction

  task automatic read_record();
    samples = whole("samples", 4, 1 << 16);
    period_s = positive("period_s");
    lsb_current_a = positive("lsb_current_a");
    pole_hz = positive("pole_hz");
    mean_rise_s = lookup("rise_delay_s");
    mean_fall_s = lookup("fall_delay_s");
    dwell_s = at_least_zero("dwell_s");
    dwell_off_s = at_least_zero("dwell_off_s");
    top_bin = samples / 2;
    codes = new[samples];
  endtask

  task automatic build_edge_sums();
    real twiddle_re [], twiddle_im [];
    int previous, held, base, turn;
    bit turning_on;
    real growth, angle, shift, shift_re, shift_im, term_re, term_im;
    twiddle_re = new[samples];
    twiddle_im = new[samples];
    for (int index = 0; index < samples; index++) begin
      twiddle_re[index] = $cos(2.0 * PI * real'(index) / real'(samples));
      twiddle_im[index] = -$sin(2.0 * PI * real'(index) / real'(samples));
    end
    on_re = new[SLOTS * (top_bin + 1)];
    on_im = new[SLOTS * (top_bin + 1)];
    off_re = new[SLOTS * (top_bin + 1)];
    off_im = new[SLOTS * (top_bin + 1)];
    foreach (on_re[index]) begin
      on_re[index] = 0.0;
      on_im[index] = 0.0;
      off_re[index] = 0.0;
      off_im[index] = 0.0;
    end

    for (int slot = 0; slot < SLOTS; slot++) begin
      base = slot * (top_bin + 1);
      for (int sample = 0; sample < samples; sample++) begin
        previous = (sample + samples - 1) % samples;
        turning_on = slot_on(slot, codes[sample]);
        if (turning_on == slot_on(slot, codes[previous])) continue;

        // time in the old state before this edge, around the record, and the delay it adds
        held = 1;
        while (held < samples && slot_on(slot, codes[(sample + samples - 1 - held) % samples]) != turning_on)
          held++;
        growth = turning_on ? dwell_s : dwell_off_s;
        shift = growth * $ln(real'(held) * period_s / 10.0e-9) / $ln(2.0);

        for (int bin = 1; bin <= top_bin; bin++) begin
          turn = int'((longint'(bin) * longint'(sample)) % longint'(samples));
          term_re = twiddle_re[turn];
          term_im = twiddle_im[turn];
          if (growth > 0.0) begin
            angle = -2.0 * PI * real'(bin) / (real'(samples) * period_s) * shift;
            shift_re = $cos(angle);
            shift_im = $sin(angle);
            angle = term_re * shift_re - term_im * shift_im;
            term_im = term_re * shift_im + term_im * shift_re;
            term_re = angle;
          end
          if (turning_on) begin
            on_re[base + bin] += term_re;
            on_im[base + bin] += term_im;
          end else begin
            off_re[base + bin] += term_re;
            off_im[base + bin] += term_im;
          end
        end
      end
    end
  endtask

  // Delay phasors exp(-j w_k t) of every cell, once per set of cells
  real rise_phasor_re [], rise_phasor_im [], fall_phasor_re [], fall_phasor_im [];

  function automatic void cell_phasors();
    real record_s = real'(samples) * period_s;
    real omega;
    int place;
    rise_phasor_re = new[SLOTS * (top_bin + 1)];
    rise_phasor_im = new[SLOTS * (top_bin + 1)];
    fall_phasor_re = new[SLOTS * (top_bin + 1)];
    fall_phasor_im = new[SLOTS * (top_bin + 1)];
    for (int index = 0; index < SLOTS; index++)
      for (int bin = 0; bin <= top_bin; bin++) begin
        omega = 2.0 * PI * real'(bin) / record_s;
        place = index * (top_bin + 1) + bin;
        rise_phasor_re[place] = $cos(omega * cell_rise[index]);
        rise_phasor_im[place] = -$sin(omega * cell_rise[index]);
        fall_phasor_re[place] = $cos(omega * cell_fall[index]);
        fall_phasor_im[place] = -$sin(omega * cell_fall[index]);
      end
  endfunction

  // X_k = sum over edges of dI exp(-j w_k t_e) / (j w_k), times the output pole. A cell's delay is the
  // same for all of its edges of one direction, so it multiplies the slot's edge sum once per bin.
  task automatic spectrum(int rank [UNARY]);
    real record_s = real'(samples) * period_s;
    real omega, step_re, step_im, rise_re, rise_im, fall_re, fall_im, sum_re, sum_im;
    real pole_re, pole_im, denominator, scaled_re, scaled_im;
    int slot, base;
    spectrum_re = new[top_bin + 1];
    spectrum_im = new[top_bin + 1];
    spectrum_re[0] = 0.0;
    spectrum_im[0] = 0.0;
    for (int bin = 1; bin <= top_bin; bin++) begin
      omega = 2.0 * PI * real'(bin) / record_s;
      sum_re = 0.0;
      sum_im = 0.0;
      for (int index = 0; index < SLOTS; index++) begin
        slot = (index < UNARY) ? rank[index] : index;
        base = slot * (top_bin + 1) + bin;
        rise_re = rise_phasor_re[index * (top_bin + 1) + bin];
        rise_im = rise_phasor_im[index * (top_bin + 1) + bin];
        fall_re = fall_phasor_re[index * (top_bin + 1) + bin];
        fall_im = fall_phasor_im[index * (top_bin + 1) + bin];
        step_re = rise_re * on_re[base] - rise_im * on_im[base] - (fall_re * off_re[base] - fall_im * off_im[base]);
        step_im = rise_re * on_im[base] + rise_im * on_re[base] - (fall_re * off_im[base] + fall_im * off_re[base]);
        sum_re += 2.0 * cell_current[index] * step_re;
        sum_im += 2.0 * cell_current[index] * step_im;
      end
      // divide by j*omega
      scaled_re = sum_im / omega;
      scaled_im = -sum_re / omega;
      // times 1 / (1 + j f / f_p)
      pole_re = 1.0;
      pole_im = real'(bin) / record_s / pole_hz;
      denominator = pole_re * pole_re + pole_im * pole_im;
      spectrum_re[bin] = (scaled_re * pole_re + scaled_im * pole_im) / denominator;
      spectrum_im[bin] = (scaled_im * pole_re - scaled_re * pole_im) / denominator;
    end
  endtask

  // Fundamental over the largest other bin from 1 to N/2
  function automatic real sfdr_db(int fundamental, output int spur_bin);
    real power, largest = -1.0;
    spur_bin = 0;
    for (int bin = 1; bin <= top_bin; bin++) begin
      if (bin == fundamental) continue;
      power = spectrum_re[bin] * spectrum_re[bin] + spectrum_im[bin] * spectrum_im[bin];
      if (power > largest) begin
        largest = power;
        spur_bin = bin;
      end
    end
    power = spectrum_re[fundamental] * spectrum_re[fundamental] + spectrum_im[fundamental] * spectrum_im[fundamental];
    if (!(largest > 0.0)) return 400.0;
    return 10.0 * $log10(power / largest);
  endfunction

  function automatic void ideal_cells();
    for (int index = 0; index < SLOTS; index++) begin
      cell_current[index] = lsb_current_a * slot_weight(index);
      cell_rise[index] = mean_rise_s;
      cell_fall[index] = mean_fall_s;
    end
    cell_phasors();
  endfunction

  // Optional errors of single cells: amplitude_J, rise_error_J_s, fall_error_J_s, where J counts the
  // unary cells from 0 and then the binary cells from the LSB up
  function automatic void given_errors();
    string name;
    for (int index = 0; index < SLOTS; index++) begin
      name = $sformatf("amplitude_%0d", index);
      if (values.exists(name)) cell_current[index] = cell_current[index] * (1.0 + lookup(name));
      name = $sformatf("rise_error_%0d_s", index);
      if (values.exists(name)) cell_rise[index] = cell_rise[index] + lookup(name);
      name = $sformatf("fall_error_%0d_s", index);
      if (values.exists(name)) cell_fall[index] = cell_fall[index] + lookup(name);
    end
    cell_phasors();
  endfunction

  function automatic void natural_order(output int rank [UNARY]);
    for (int index = 0; index < UNARY; index++) rank[index] = index;
  endfunction

  // SENSOR PARAMETERS
  function automatic sensor_t read_sensor();
    sensor_t sensor;
    sensor.gain_v_per_a = positive("gain_v_per_a");
    sensor.rotation_deg = lookup("rotation_deg");
    sensor.reference_current_a = UNIT_WEIGHT * lsb_current_a;
    sensor.ramp_v_per_count = positive("ramp_v_per_count");
    sensor.vcm_above_vrst_v = positive("vcm_above_vrst_v");
    sensor.output_cm_v = lookup("output_cm_v");
    sensor.tia_offset_sigma_v = at_least_zero("tia_offset_sigma_v");
    sensor.comparator_offset_sigma_v = at_least_zero("comparator_offset_sigma_v");
    sensor.noise_v = at_least_zero("noise_v");
    return sensor;
  endfunction

  // Chopped difference of p - n on the I and Q outputs, at fm (dimensions 0, 1) or 2fm (2, 3)
  function automatic bit measure(sensor_t sensor, die_t die, cell_error_t error, int unsigned noise_seed,
                                 int member, output int vector [4]);
    int counts [4];
    int plain [2];
    bit saturated = 1'b0;
    for (int harmonic = 0; harmonic < 2; harmonic++) begin
      for (int chop = 0; chop < 2; chop++) begin
        reading_counts(sensor, die, error, harmonic[0], chop[0],
                       mix_state(noise_seed, 1 + 4 * member + 2 * harmonic + chop), counts);
        saturated |= counts_saturated(counts);
        if (chop == 0) begin
          plain[0] = counts[0] - counts[1];
          plain[1] = counts[2] - counts[3];
        end else begin
          vector[2 * harmonic] = plain[0] - (counts[0] - counts[1]);
          vector[2 * harmonic + 1] = plain[1] - (counts[2] - counts[3]);
        end
      end
    end
    return saturated;
  endfunction

  // MODES
  task automatic run_tone();
    int rank [UNARY];
    int bin, spur;
    real sfdr;
    read_record();
    bin = whole("bin", 1, (samples - 1) / 2);
    ideal_cells();
    given_errors();
    refuse_unknown();
    if (failed) return;
    for (int sample = 0; sample < samples; sample++) codes[sample] = tone_code(sample, bin);
    build_edge_sums();
    natural_order(rank);
    spectrum(rank);
    sfdr = sfdr_db(bin, spur);
    figure("model_sfdr_dbc", sfdr);
    figure("model_spur_bin", real'(spur));
  endtask

  task automatic run_record();
    int rank [UNARY];
    read_record();
    for (int sample = 0; sample < samples; sample++)
      codes[sample] = whole($sformatf("code_%0d", sample), 0, CODE_FULL);
    ideal_cells();
    given_errors();
    refuse_unknown();
    if (failed) return;
    build_edge_sums();
    natural_order(rank);
    spectrum(rank);
    for (int bin = 1; bin <= top_bin; bin++) begin
      figure($sformatf("re_%0d", bin), spectrum_re[bin]);
      figure($sformatf("im_%0d", bin), spectrum_im[bin]);
    end
  endtask

  function automatic void sort_reals(ref real list []);
    real swap;
    for (int outer = 1; outer < list.size(); outer++)
      for (int inner = outer; inner > 0 && list[inner - 1] > list[inner]; inner--) begin
        swap = list[inner];
        list[inner] = list[inner - 1];
        list[inner - 1] = swap;
      end
  endfunction

  function automatic real median(ref real list []);
    int size = list.size();
    return (size % 2 == 1) ? list[size / 2] : 0.5 * (list[size / 2 - 1] + list[size / 2]);
  endfunction

  task automatic run_mapping();
    sensor_t sensor;
    die_t die;
    cell_error_t error;
    int seeds, bin, spur, base_seed;
    real sigma_amp, sigma_rise_s, sigma_fall_s;
    real reference_amplitude, reference_rise, reference_fall, amplitude;
    real natural [], static_order [], mapped [];
    int unsigned state, noise_seed;
    int vectors [15][4];
    int amplitudes [15][4];
    int vector [4];
    int rank [UNARY];
    int static_rank [15];
    int mapped_rank [15];
    int saturated_dice = 0;
    int listing, listed_seed;
    bit saturated;

    read_record();
    seeds = whole("seeds", 1, 100000);
    bin = whole("bin", 1, (samples - 1) / 2);
    base_seed = whole("base_seed", 0, 1 << 30);
    sigma_amp = at_least_zero("sigma_amp");
    sigma_rise_s = at_least_zero("sigma_rise_s");
    sigma_fall_s = at_least_zero("sigma_fall_s");
    listing = optional_whole("listing", 0, 0, 1);
    listed_seed = optional_whole("listed_seed", -1, -1, 100000);
    sensor = read_sensor();
    refuse_unknown();
    if (UNARY != 15) fail("the sensor and the sort are built for 15 unary cells");
    if (failed) return;

    for (int sample = 0; sample < samples; sample++) codes[sample] = tone_code(sample, bin);
    build_edge_sums();
    natural = new[seeds];
    static_order = new[seeds];
    mapped = new[seeds];

    for (int seed = 0; seed < seeds; seed++) begin
      state = mix_state(base_seed, seed);
      noise_seed = mix_state(state, 32'h5eed);

      // cells and die
      reference_amplitude = sigma_amp * gaussian(state);
      reference_rise = mean_rise_s + sigma_rise_s * gaussian(state);
      reference_fall = mean_fall_s + sigma_fall_s * gaussian(state);
      for (int index = 0; index < SLOTS; index++) begin
        amplitude = sigma_amp * $sqrt(UNIT_WEIGHT / slot_weight(index)) * gaussian(state);
        cell_current[index] = lsb_current_a * slot_weight(index) * (1.0 + amplitude);
        cell_rise[index] = mean_rise_s + sigma_rise_s * gaussian(state);
        cell_fall[index] = mean_fall_s + sigma_fall_s * gaussian(state);
      end
      die = die_draw(sensor, state);
      cell_phasors();

      // sensor readings against the reference
      saturated = 1'b0;
      for (int index = 0; index < UNARY; index++) begin
        error.amplitude = cell_current[index] / (lsb_current_a * UNIT_WEIGHT * (1.0 + reference_amplitude)) - 1.0;
        error.rise_s = cell_rise[index] - reference_rise;
        error.fall_s = cell_fall[index] - reference_fall;
        saturated |= measure(sensor, die, error, noise_seed, index, vector);
        for (int dimension = 0; dimension < 4; dimension++) begin
          vectors[index][dimension] = vector[dimension];
          amplitudes[index][dimension] = (dimension == 0) ? vector[0] : 0;
        end
      end
      if (saturated) saturated_dice++;
      sort_ranks(vectors, mapped_rank);
      sort_ranks(amplitudes, static_rank);

      // three orders; a saturated die keeps natural order
      natural_order(rank);
      spectrum(rank);
      natural[seed] = sfdr_db(bin, spur);
      if (seed == listed_seed) list_spectrum("natural");
      if (!saturated) foreach (rank[index]) rank[index] = static_rank[index];
      spectrum(rank);
      static_order[seed] = sfdr_db(bin, spur);
      if (!saturated) foreach (rank[index]) rank[index] = mapped_rank[index];
      spectrum(rank);
      mapped[seed] = sfdr_db(bin, spur);
      if (seed == listed_seed) list_spectrum("mapped");
      if (listing) begin
        figure($sformatf("natural_%0d", seed), natural[seed]);
        figure($sformatf("static_%0d", seed), static_order[seed]);
        figure($sformatf("mapped_%0d", seed), mapped[seed]);
      end
    end

    sort_reals(natural);
    sort_reals(static_order);
    sort_reals(mapped);
    figure("natural_sfdr_dbc", median(natural));
    figure("static_sfdr_dbc", median(static_order));
    figure("mapped_sfdr_dbc", median(mapped));
    figure("gain_db", median(mapped) - median(natural));
    figure("static_gain_db", median(static_order) - median(natural));
    figure("saturated_pct", 100.0 * real'(saturated_dice) / real'(seeds));
    figure("natural_sfdr_p10_dbc", natural[seeds / 10]);
    figure("static_sfdr_p10_dbc", static_order[seeds / 10]);
    figure("mapped_sfdr_p10_dbc", mapped[seeds / 10]);
    figure("seeds", real'(seeds));
  endtask

  // A +20 ps cell and a +1% cell read through this corner's chain gain and rotation (the rest of the
  // sensor typical), each against an error-free cell, and scaled with the typical corner's chain
  // gain and ramp slope, the constants a chip would hold
  task automatic run_sensor();
    sensor_t sensor, typical;
    cell_error_t error;
    int skewed [4], scaled [4], clean [4];
    real skew_scale, amplitude_scale;
    typical = sensor_typical();
    sensor = typical;
    sensor.gain_v_per_a = positive("gain_v_per_a");
    sensor.rotation_deg = lookup("rotation_deg");
    refuse_unknown();
    if (failed) return;

    error.amplitude = 0.0;
    error.rise_s = 0.0;
    error.fall_s = 0.0;
    void'(measure(sensor, die_quiet(), error, 1, 0, clean));
    error.rise_s = 20.0e-12;
    error.fall_s = 20.0e-12;
    void'(measure(sensor, die_quiet(), error, 1, 1, skewed));
    error.rise_s = 0.0;
    error.fall_s = 0.0;
    error.amplitude = 0.01;
    void'(measure(sensor, die_quiet(), error, 1, 2, scaled));

    // volts per ps and per unit of amplitude on one plain reading; the chopped difference is twice that
    skew_scale = 0.6275e-3 * (typical.gain_v_per_a / 45.0e3);
    amplitude_scale = typical.gain_v_per_a * PI / $sqrt(2.0) * typical.reference_current_a / 4.0;
    figure("model_skew_ps", real'(skewed[1] - clean[1]) * typical.ramp_v_per_count / 2.0 / skew_scale);
    figure("model_amp_pct", 100.0 * real'(scaled[0] - clean[0]) * typical.ramp_v_per_count / 2.0 / amplitude_scale);
    figure("model_dq_counts", real'(skewed[1] - clean[1]));
    figure("model_di_counts", real'(scaled[0] - clean[0]));
  endtask

  // One cell error through the sensor with a quiet die, for tests of signs and sizes
  task automatic run_reading();
    sensor_t sensor;
    cell_error_t error;
    int counts [4];
    int harmonic, chop;
    lsb_current_a = positive("lsb_current_a");
    sensor = read_sensor();
    error.amplitude = lookup("amplitude");
    error.rise_s = lookup("rise_s");
    error.fall_s = lookup("fall_s");
    harmonic = whole("harmonic", 0, 1);
    chop = whole("chop", 0, 1);
    refuse_unknown();
    if (failed) return;
    reading_counts(sensor, die_quiet(), error, harmonic[0], chop[0], 1, counts);
    figure("ip", real'(counts[0]));
    figure("in", real'(counts[1]));
    figure("qp", real'(counts[2]));
    figure("qn", real'(counts[3]));
  endtask

  task automatic run_sort();
    int vectors [15][4];
    int rank [15];
    for (int index = 0; index < 15; index++)
      for (int dimension = 0; dimension < 4; dimension++)
        vectors[index][dimension] = whole($sformatf("v_%0d_%0d", index, dimension), -100000, 100000);
    refuse_unknown();
    if (failed) return;
    sort_ranks(vectors, rank);
    for (int index = 0; index < 15; index++) figure($sformatf("rank_%0d", index), real'(rank[index]));
  endtask

  initial begin
    string mode, path;
    if (!$value$plusargs("mode=%s", mode)) fail("no +mode=tone|mapping|sensor|record|reading|sort");
    if (!$value$plusargs("parameters=%s", path)) fail("no +parameters=FILE");
    if (!failed) read_parameters(path);
    if (!failed) begin
      case (mode)
        "tone": run_tone();
        "mapping": run_mapping();
        "sensor": run_sensor();
        "record": run_record();
        "reading": run_reading();
        "sort": run_sort();
        default: fail($sformatf("unknown mode '%s'", mode));
      endcase
    end
    if (failed) $fatal(1, "arrimap_model stopped");
    $finish;
  end

endmodule
