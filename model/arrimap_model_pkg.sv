// Sensor model, random draws and the reference sort of the Arrimap real-number model.
package arrimap_model_pkg;

  // CONSTANTS
  localparam int CELLS = 15;                        // unary cells that are measured and sorted
  localparam int DIMENSIONS = 4;                    // I and Q at fm, I and Q at 2fm
  localparam real PI = 3.14159265358979323846;
  localparam real SENSE_PERIOD_S = 40.0e-9;         // drive period at fm = 25 MHz
  localparam int COUNT_FULL = 255;

  // TYPES
  typedef struct {
    real gain_v_per_a;          // Q conversion gain of the chain for a differential test current at fm
    real rotation_deg;          // I output over Q output for a test current on Q, as atan
    real reference_current_a;   // reference cell current, I_u
    real ramp_v_per_count;
    real vcm_above_vrst_v;
    real output_cm_v;           // TIA output common mode above VCM
    real tia_offset_sigma_v;    // differential TIA output offset, per TIA
    real comparator_offset_sigma_v;
    real noise_v;               // rms per comparator input and reading
  } sensor_t;

  typedef struct {
    real tia_offset_v [2];      // I and Q TIA, differential at the outputs
    real comparator_offset_v [4]; // ip, in, qp, qn
  } die_t;

  typedef struct {
    real amplitude;
    real rise_s;
    real fall_s;
  } cell_error_t;

  // TYPICAL SENSOR
  function automatic sensor_t sensor_typical();
    sensor_t sensor;
    sensor.gain_v_per_a = 40.765e3;              // chain, extracted array, tt: 40.765 mV/uA
    sensor.rotation_deg = 7.08;                  // chain, extracted array, tt
    sensor.reference_current_a = 16.0 * 2.0e-3 / 255.0;
    sensor.ramp_v_per_count = 0.534 / 256.0;     // sense, ramp_span_mv = 534 at tt
    sensor.vcm_above_vrst_v = 0.2175;            // kick, vcm_above_vrst_mv at tt
    sensor.output_cm_v = 4.0e-3;                 // tia, out_cm_mv at tt
    sensor.tia_offset_sigma_v = 22.0e-3;         // sensor_offsets, rms of VIP-VIN and VQP-VQN, tt seeds 1 and 2
    sensor.comparator_offset_sigma_v = 7.2e-3;   // sensor_offsets, rms of the four comparators, tt seeds 1 and 2
    sensor.noise_v = 5.3e-9 * 50.0e3;            // tia, noise_in_na = 5.3 at tt, times Rf
    return sensor;
  endfunction

  function automatic die_t die_quiet();
    die_t die;
    foreach (die.tia_offset_v[index]) die.tia_offset_v[index] = 0.0;
    foreach (die.comparator_offset_v[index]) die.comparator_offset_v[index] = 0.0;
    return die;
  endfunction

  // RANDOM NUMBERS
  // xorshift32 on an explicit state, so that every user of the package draws the same sequence
  function automatic int unsigned next_state(int unsigned state);
    int unsigned value = (state == 0) ? 32'h9e3779b9 : state;
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  function automatic real uniform(inout int unsigned state);
    state = next_state(state);
    return (real'(state >> 8) + 0.5) / 16777216.0;
  endfunction

  // Box-Muller, cosine branch only
  function automatic real gaussian(inout int unsigned state);
    real first = uniform(state);
    real second = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic int unsigned mix_state(int unsigned seed, int unsigned salt);
    int unsigned value = seed ^ (salt * 32'h9e3779b9);
    value = next_state(next_state(value + 32'h7f4a7c15));
    return (value == 0) ? 1 : value;
  endfunction

  function automatic die_t die_draw(input sensor_t sensor, inout int unsigned state);
    die_t die;
    foreach (die.tia_offset_v[index]) die.tia_offset_v[index] = sensor.tia_offset_sigma_v * gaussian(state);
    foreach (die.comparator_offset_v[index])
      die.comparator_offset_v[index] = sensor.comparator_offset_sigma_v * gaussian(state);
    return die;
  endfunction

  // MEASUREMENT WAVEFORM
  // Difference current at MEAS in the chain's units (a source from MEASN into MEASP), one fm period
  // from the rising drive edge at t = 0. The cell is +1 on [rise, T/2 + fall) and -1 elsewhere, the
  // reference in antiphase, each weighted by half its current because a steered cell moves the
  // differential by half of its current.
  function automatic real square_level(real time_s, real rise_s, real fall_s);
    real phase = time_s - rise_s;
    phase = phase - SENSE_PERIOD_S * $floor(phase / SENSE_PERIOD_S);
    return (phase < SENSE_PERIOD_S / 2.0 + fall_s - rise_s) ? 1.0 : -1.0;
  endfunction

  function automatic real difference_current(real time_s, real reference_a, cell_error_t error,
                                             real shift_s);
    real cell_level = (1.0 + error.amplitude) * square_level(time_s - shift_s, error.rise_s, error.fall_s);
    real reference = square_level(time_s - shift_s, 0.0, 0.0);
    return 0.5 * reference_a * (cell_level - reference);
  endfunction

  // 4-phase 25% LO windows. At fm LO0 spans 5 to 15 ns, so I reads the fundamental of an amplitude
  // error (+1 at 10 ns, -1 at 30 ns) and Q its derivative (+1 at 20 ns, -1 at 0 ns). At 2fm the same
  // LO runs twice as fast, so Q is +1 at 10 ns and 30 ns and -1 at 0 ns and 20 ns.
  function automatic real window_level(real time_s, bit harmonic, bit quadrature);
    real period = harmonic ? SENSE_PERIOD_S / 2.0 : SENSE_PERIOD_S;
    real phase = time_s - period / 8.0;
    int quarter;
    phase = phase - period * $floor(phase / period);
    quarter = int'($floor(4.0 * phase / period));
    if (quarter > 3) quarter = 3;
    if (!quadrature) return (quarter == 0) ? 1.0 : (quarter == 2) ? -1.0 : 0.0;
    return (quarter == 1) ? 1.0 : (quarter == 3) ? -1.0 : 0.0;
  endfunction

  // Mean of current times window over one fm period, exact for the piecewise-constant waveforms
  function automatic real window_mean(real reference_a, cell_error_t error, real shift_s, bit harmonic,
                                      bit quadrature);
    real points [24];
    real swap, sum, middle;
    int count = 0;
    real period = SENSE_PERIOD_S;
    real edges [4];
    edges[0] = shift_s + error.rise_s;
    edges[1] = shift_s + period / 2.0 + error.fall_s;
    edges[2] = shift_s;
    edges[3] = shift_s + period / 2.0;
    foreach (edges[index]) begin
      points[count] = edges[index] - period * $floor(edges[index] / period);
      count++;
    end
    for (int step = 0; step < 16; step++) begin
      points[count] = period / 16.0 * real'(step);
      count++;
    end
    points[count] = 0.0;
    count++;
    points[count] = period;
    count++;
    for (int outer = 1; outer < count; outer++)
      for (int inner = outer; inner > 0 && points[inner - 1] > points[inner]; inner--) begin
        swap = points[inner];
        points[inner] = points[inner - 1];
        points[inner - 1] = swap;
      end
    sum = 0.0;
    for (int index = 0; index + 1 < count; index++)
      if (points[index + 1] > points[index]) begin
        middle = 0.5 * (points[index] + points[index + 1]);
        sum += (points[index + 1] - points[index]) * difference_current(middle, reference_a, error, shift_s)
               * window_level(middle, harmonic, quadrature);
      end
    return sum / period;
  endfunction

  // ONE READING
  // Differential TIA outputs are the chain gain times pi/sqrt(2) times the window mean: a test
  // current A*cos on the Q window gives a mean of A*sqrt(2)/pi, and the chain bench reads gain*A.
  // Signs and sizes at the ideal 45.0 mV/uA, tt:
  //   +1% amplitude      I at fm = +I_u*a/4 mean, +31.4 mV
  //   +20 ps delay       Q at fm = +2*I_u*fm*delay mean, 4*Rf*I_u*fm*delay = +12.6 mV
  //   rise 20 ps late    Q at 2fm = +I_u*fm*(rise - fall) mean, +6.3 mV
  // The square's odd harmonics fall in the windows too, so the fm skew reads 1.11 times what its
  // fundamental alone ((2/pi)*I_u*2*pi*fm*delay per side) gives.
  // Chopping shifts the drive by half a period of the frequency read (20 ns at fm, one 10 ns clock at
  // 2fm), which flips the signal and leaves the offsets. The chain rotation is applied as a delay, so
  // twice its angle at 2fm.
  function automatic void reading_counts(input sensor_t sensor, input die_t die, input cell_error_t error,
                                         input bit harmonic, input bit chop, input int unsigned noise_state,
                                         output int counts [4]);
    real shift_s = chop ? (harmonic ? SENSE_PERIOD_S / 4.0 : SENSE_PERIOD_S / 2.0) : 0.0;
    real scale = sensor.gain_v_per_a * PI / $sqrt(2.0);
    real in_phase = scale * window_mean(sensor.reference_current_a, error, shift_s, harmonic, 1'b0);
    real quadrature = scale * window_mean(sensor.reference_current_a, error, shift_s, harmonic, 1'b1);
    real slope = $tan((harmonic ? 2.0 : 1.0) * sensor.rotation_deg * PI / 180.0);
    real outputs [2];
    real level [4];
    real code;
    int unsigned state = noise_state;
    outputs[0] = in_phase + quadrature * slope + die.tia_offset_v[0];
    outputs[1] = quadrature - in_phase * slope + die.tia_offset_v[1];
    for (int side = 0; side < 4; side++) begin
      level[side] = sensor.vcm_above_vrst_v + sensor.output_cm_v
                    + ((side % 2 == 0) ? 0.5 : -0.5) * outputs[side / 2]
                    + die.comparator_offset_v[side] + sensor.noise_v * gaussian(state);
      code = $floor(level[side] / sensor.ramp_v_per_count);
      counts[side] = (code < 0.0) ? 0 : (code > real'(COUNT_FULL)) ? COUNT_FULL : int'(code);
    end
  endfunction

  function automatic bit counts_saturated(int counts [4]);
    foreach (counts[side])
      if (counts[side] <= 0 || counts[side] >= COUNT_FULL) return 1'b1;
    return 1'b0;
  endfunction

  // REFERENCE SORT
  // Mean removal in integers (15*v - sum), the largest vector first, then the cell that keeps the
  // running sum smallest. A tie goes to the lowest index.
  function automatic void sort_ranks(input int vectors [15][4], output int rank [15]);
    longint centred [15][4];
    longint total [4];
    longint running [4];
    longint best, score;
    bit placed [15];
    int choice;
    foreach (total[dimension]) begin
      total[dimension] = 0;
      running[dimension] = 0;
      for (int member = 0; member < CELLS; member++) total[dimension] += longint'(vectors[member][dimension]);
    end
    for (int member = 0; member < CELLS; member++) begin
      placed[member] = 1'b0;
      rank[member] = 0;
      for (int dimension = 0; dimension < DIMENSIONS; dimension++)
        centred[member][dimension] = 15 * longint'(vectors[member][dimension]) - total[dimension];
    end

    for (int position = 0; position < CELLS; position++) begin
      choice = -1;
      best = 0;
      for (int member = 0; member < CELLS; member++) begin
        if (placed[member]) continue;
        score = 0;
        for (int dimension = 0; dimension < DIMENSIONS; dimension++)
          score += (running[dimension] + centred[member][dimension]) * (running[dimension] + centred[member][dimension]);
        // the first pick maximises, every later pick minimises
        if (choice < 0 || (position == 0 ? score > best : score < best)) begin
          choice = member;
          best = score;
        end
      end
      placed[choice] = 1'b1;
      rank[choice] = position;
      for (int dimension = 0; dimension < DIMENSIONS; dimension++)
        running[dimension] += centred[choice][dimension];
    end
  endfunction

endpackage
