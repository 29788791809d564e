// Real-number model of the Cupfir modulator, stepped at a fixed count of steps per clock period.
`timescale 1ns / 1fs

module cupfir_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,     // 1 fast, 0 slow
    input  logic [2:0] trim,
    input  real        vin,      // differential input, V
    output logic       bs
);

  // BUILD VALUES
  // The tap script's set for the committed measured blocks, used where no plusarg is given
  localparam real PERIOD_FAST = 78.125;  // ns
  localparam real PERIOD_SLOW = 312.5;
  localparam real KC_FAST = 2.5711139916;
  localparam real KC_SLOW = 2.4189183635;
  localparam real THETA_FAST = 0.4097053555;
  localparam real THETA_SLOW = 0.3693059010;
  localparam real K1 = 0.1409511245;
  localparam real K2_FAST = 0.1166809410;
  localparam real K2_SLOW = 0.1240223748;
  localparam int  BANK_FIXED = 13;       // fast-mode units; slow mode adds a bank three times as large
  localparam int  TABLE_SIZE = 64;       // largest count of currents or of voltages in an OTA table

  // STATE AND INPUT INDICES of the loop equations
  localparam int V1 = 0, W1 = 1, W1D = 2, V2 = 3, W2 = 4, W2D = 5;
  localparam int U = 6, SLOPE = 7, FIR = 8, KC = 9, E1 = 10, E2 = 11, LAG = 12;
  localparam int ROWS = 6, SIZE = 17;

  // PARAMETERS
  real fir [0:3];
  real kc_fast, kc_slow, theta_fast, theta_slow, k1, k2_fast, k2_slow, vref, rin;
  real g1, p1, c1, d1, a1, b1;
  real g2, p2, c2, d2, a2, b2, theta_gain;
  real rc_gain;
  int  fit_code;
  real tap_edge [0:4];                   // f0 f1 f2 f3 kc, periods after the launching clock edge
  real tau [0:4];                        // periods
  real ota_imax [0:1];                   // A a side, 0 for no limit
  real comp_offset, comp_memory;         // V at x2
  real comp_delay, comp_regen;           // s
  real comp_overdrive;                   // V at which comp_delay holds
  real noise_density;                    // V/rtHz at the input
  real jitter;                           // s rms
  int  seed, steps;
  string ota_table [0:1], trace_name, decisions_name;

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic int int_arg(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  function automatic string string_arg(input string name);
    string value;
    if ($value$plusargs({name, "=%s"}, value)) return value;
    return "";
  endfunction

  // OTA TABLES
  // Virtual-ground error against output current (rows) and output voltage (columns)
  int  table_currents [0:1], table_voltages [0:1];
  real table_current [0:2*TABLE_SIZE-1];
  real table_voltage [0:2*TABLE_SIZE-1];
  real table_error [0:2*TABLE_SIZE*TABLE_SIZE-1];
  int  table_clamps [0:1];
  bit  has_table [0:1];

  task automatic read_table(input int ota, input string name);
    int fd, found, rows, columns;
    real value;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "cupfir_model: cannot open OTA%0d table %s", ota + 1, name);
    found = $fscanf(fd, "%d %d", rows, columns);
    if (found != 2 || rows < 2 || columns < 2 || rows > TABLE_SIZE || columns > TABLE_SIZE)
      $fatal(1, "cupfir_model: %s must start with 2 to %0d currents and voltages", name, TABLE_SIZE);
    for (int i = 0; i < rows; i++)
      if ($fscanf(fd, "%f", value) == 1) table_current[ota*TABLE_SIZE + i] = value;
      else $fatal(1, "cupfir_model: %s ends inside its currents", name);
    for (int j = 0; j < columns; j++)
      if ($fscanf(fd, "%f", value) == 1) table_voltage[ota*TABLE_SIZE + j] = value;
      else $fatal(1, "cupfir_model: %s ends inside its voltages", name);
    for (int i = 0; i < rows * columns; i++)
      if ($fscanf(fd, "%f", value) == 1) table_error[ota*TABLE_SIZE*TABLE_SIZE + i] = value;
      else $fatal(1, "cupfir_model: %s ends inside its errors", name);
    $fclose(fd);
    for (int i = 1; i < rows; i++)
      if (table_current[ota*TABLE_SIZE + i] <= table_current[ota*TABLE_SIZE + i - 1])
        $fatal(1, "cupfir_model: currents of %s do not rise", name);
    for (int j = 1; j < columns; j++)
      if (table_voltage[ota*TABLE_SIZE + j] <= table_voltage[ota*TABLE_SIZE + j - 1])
        $fatal(1, "cupfir_model: voltages of %s do not rise", name);
    table_currents[ota] = rows;
    table_voltages[ota] = columns;
  endtask

  // Cell of a table axis that holds a value, hunted from the last one, and the fraction across it;
  // outside the axis, the edge cell
  int  last_cell [0:3];                  // current and voltage axes of OTA1, then OTA2
  real fraction;
  bit  clamped;

  function int locate(input int axis, input int base, input int count, input real value, input bit is_current);
    int i;
    real low, high;
    i = last_cell[axis];
    low = is_current ? table_current[base + i] : table_voltage[base + i];
    while (i > 0 && value < low) begin
      i--;
      low = is_current ? table_current[base + i] : table_voltage[base + i];
    end
    high = is_current ? table_current[base + i + 1] : table_voltage[base + i + 1];
    while (i < count - 2 && value > high) begin
      i++;
      low = high;
      high = is_current ? table_current[base + i + 1] : table_voltage[base + i + 1];
    end
    last_cell[axis] = i;
    fraction = (value - low) / (high - low);
    if (fraction < 0.0 || fraction > 1.0) begin
      clamped = 1;
      fraction = fraction < 0.0 ? 0.0 : 1.0;
    end
    return i;
  endfunction

  function real table_lookup(input int ota, input real current, input real voltage);
    int row, column, columns, base;
    real row_fraction;
    clamped = 0;
    row = locate(2*ota, ota * TABLE_SIZE, table_currents[ota], current, 1);
    row_fraction = fraction;
    column = locate(2*ota + 1, ota * TABLE_SIZE, table_voltages[ota], voltage, 0);
    if (clamped) table_clamps[ota]++;
    columns = table_voltages[ota];
    base = ota * TABLE_SIZE * TABLE_SIZE + row * columns + column;
    return (1.0 - row_fraction) * ((1.0 - fraction) * table_error[base] + fraction * table_error[base + 1])
         + row_fraction * ((1.0 - fraction) * table_error[base + columns]
                           + fraction * table_error[base + columns + 1]);
  endfunction

  // RANDOM NUMBERS
  // xorshift64* started by splitmix64, so that every seed, 0 too, gives its own stream
  longint unsigned random_state;
  real spare_gaussian;
  bit  has_spare;

  function real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 0;
      return spare_gaussian;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare_gaussian = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction

  // DERIVED COEFFICIENTS for the present mode and trim code
  real period;                           // ns, the mode's nominal clock period
  real kc, theta_built, k2;
  real g1_trimmed, g2_trimmed;
  real fir_conductance, kc_conductance;  // input error per V of virtual-ground error
  real y_volts;                          // V at x2 for y = 1
  real unit_current;                     // A a side for a full-scale current
  int  kind1, kind2;                     // order of each integrator's pole pair
  bit  nonlinear, lagging;
  int  configured_key;

  function automatic int bank_units(input logic fast, input logic [2:0] code);
    int units;
    units = BANK_FIXED + (code[0] ? 1 : 0) + (code[1] ? 2 : 0) + (code[2] ? 4 : 0);
    return fast ? units : 4 * units;
  endfunction

  function automatic int pole_order(input int integrator, input real a, input real b, input real c,
                                    input real d);
    if (b < 0.0 || a < 0.0)
      $fatal(1, "cupfir_model: int%0d poles a = %g, b = %g are not stable", integrator, a, b);
    if (b > 0.0) return 2;
    if (d != 0.0) $fatal(1, "cupfir_model: int%0d has d without b, an improper response", integrator);
    if (a > 0.0) return 1;
    if (c != 0.0) $fatal(1, "cupfir_model: int%0d has c without a or b, an improper response", integrator);
    return 0;
  endfunction

  // STATE
  // Normalised as in the tap script: u and the tap currents in full scale, time in nominal periods.
  // Each tap current is its drive plus a lag that decays with tau.
  real v1, w1, w1d;                      // int1: integrator with its leak, pole pair
  real v2, w2, w2d;                      // int2
  real tap_drive [0:4], lag [0:4];
  real fir_drive, kc_drive;              // sum of f_k times each FIR drive, and the kc drive
  real u_last, t_last;                   // input at the last clock edge, and its time in ns
  logic run, sampled, overload_n;
  int  overload_count;
  logic dq, dq_before, q0, q1, q2, q3;
  real decided_at;                       // ns
  int  decisions, late_decisions, slewing [0:1];

  // LOOP EQUATIONS
  // x1 = g1 / (s + p1) * (1 + c1 s + d1 s^2) / (1 + a1 s + b1 s^2) * e1,   e1 = u - sum f_k c_k
  // y  = (g2 / (s + p2) + theta) * (1 + c2 s + d2 s^2) / (1 + a2 s + b2 s^2) * e2,   e2 = x1 - kc c_kc
  // s is per nominal period. Each integrator is an integrator with its leak (v) followed by its pole
  // pair (w, w'), whose output adds the zeros; Rz puts theta e2 ahead of int2's pole pair.
  // e1_error and e2_error carry the OTAs' virtual-ground error and slewing, held over a step.
  function real int1_output(input real v, input real w, input real wd);
    if (kind1 == 2) return w + c1 * wd + d1 * (v - w - a1 * wd) / b1;
    if (kind1 == 1) return w + c1 * (v - w) / a1;
    return v;
  endfunction

  function real int2_output(input real v, input real w, input real wd, input real e2);
    real z;
    z = v + theta_built * e2;
    if (kind2 == 2) return w + c2 * wd + d2 * (z - w - a2 * wd) / b2;
    if (kind2 == 1) return w + c2 * (z - w) / a2;
    return z;
  endfunction

  real z [0:SIZE-1], rate [0:SIZE-1];

  task loop_rates();
    real fir_current, kc_current, e1, e2, x1, z2;
    fir_current = z[FIR] + fir[0] * z[LAG] + fir[1] * z[LAG+1] + fir[2] * z[LAG+2] + fir[3] * z[LAG+3];
    kc_current = z[KC] + z[LAG+4];
    e1 = z[U] - fir_current + z[E1];
    x1 = int1_output(z[V1], z[W1], z[W1D]);
    e2 = x1 - kc * kc_current + z[E2];
    for (int i = 0; i < SIZE; i++) rate[i] = 0.0;

    // INT1
    rate[V1] = g1_trimmed * e1 - p1 * z[V1];
    if (kind1 == 2) begin
      rate[W1] = z[W1D];
      rate[W1D] = (z[V1] - z[W1] - a1 * z[W1D]) / b1;
    end else if (kind1 == 1)
      rate[W1] = (z[V1] - z[W1]) / a1;

    // INT2
    rate[V2] = g2_trimmed * e2 - p2 * z[V2];
    z2 = z[V2] + theta_built * e2;
    if (kind2 == 2) begin
      rate[W2] = z[W2D];
      rate[W2D] = (z2 - z[W2] - a2 * z[W2D]) / b2;
    end else if (kind2 == 1)
      rate[W2] = (z2 - z[W2]) / a2;

    // INPUT RAMP AND TAP LAGS
    rate[U] = z[SLOPE];
    for (int k = 0; k < 5; k++) if (tau[k] > 0.0) rate[LAG+k] = -z[LAG+k] / tau[k];
  endtask

  // EXACT STEPS
  // The equations are linear between tap switches, so each step applies exp(M h), which holds the
  // loop exactly at any step count. Only the OTA errors, held over a step, depend on the count.
  real system [0:SIZE*SIZE-1], power [0:SIZE*SIZE-1], term [0:SIZE*SIZE-1], product [0:SIZE*SIZE-1];
  int  active;                           // states and inputs in use, the rest stay zero

  task build_system();
    active = nonlinear || lagging ? SIZE : E1;
    for (int j = 0; j < SIZE; j++) begin
      for (int i = 0; i < SIZE; i++) z[i] = i == j ? 1.0 : 0.0;
      loop_rates();
      for (int i = 0; i < SIZE; i++) system[i*SIZE + j] = rate[i];
    end
  endtask

  task multiply_term();
    real sum;
    for (int i = 0; i < active; i++)
      for (int j = 0; j < active; j++) begin
        sum = 0.0;
        for (int k = 0; k < active; k++) sum += term[i*SIZE + k] * system[k*SIZE + j];
        product[i*SIZE + j] = sum;
      end
  endtask

  task square_power();
    real sum;
    for (int i = 0; i < active; i++)
      for (int j = 0; j < active; j++) begin
        sum = 0.0;
        for (int k = 0; k < active; k++) sum += power[i*SIZE + k] * power[k*SIZE + j];
        product[i*SIZE + j] = sum;
      end
    for (int i = 0; i < SIZE*SIZE; i++) power[i] = product[i];
  endtask

  // exp(system span) into power: a Taylor series of the matrix scaled to a small norm, squared back
  task exponential(input real span);
    real norm, row, scale, largest;
    int squarings;
    norm = 0.0;
    for (int i = 0; i < active; i++) begin
      row = 0.0;
      for (int j = 0; j < active; j++) row += system[i*SIZE + j] < 0.0 ? -system[i*SIZE + j] : system[i*SIZE + j];
      if (row > norm) norm = row;
    end
    norm *= span < 0.0 ? -span : span;
    squarings = 0;
    scale = span;
    while (norm > 0.25) begin
      norm /= 2.0;
      scale /= 2.0;
      squarings++;
    end
    for (int i = 0; i < SIZE*SIZE; i++) begin
      power[i] = i % (SIZE + 1) == 0 ? 1.0 : 0.0;
      term[i] = power[i];
    end
    for (int order = 1; order <= 20; order++) begin
      multiply_term();
      largest = 0.0;
      for (int i = 0; i < SIZE*SIZE; i++) begin
        term[i] = product[i] * scale / order;
        power[i] += term[i];
        if (term[i] > largest) largest = term[i];
        if (-term[i] > largest) largest = -term[i];
      end
      if (largest < 1e-18) break;
    end
    repeat (squarings) square_power();
  endtask

  // STEP GAINS, one slot for each span of a half period
  // A slot holds the top rows of exp(M h) for its step h and, for each tap, the step in which its
  // switch falls, what a unit drive change there adds by the end of that step, and its lag then.
  localparam int SLOTS = 4;
  real gain [0:SLOTS*ROWS*SIZE-1];
  real lag_step [0:SLOTS*5-1];           // exp(-h / tau)
  real jump [0:SLOTS*5*ROWS-1];
  real lag_rest [0:SLOTS*5-1];
  real lag_half [0:SLOTS*5-1];           // exp(-h / 2 tau)
  int  switch_step [0:SLOTS*5-1];
  real switch_offset [0:SLOTS*5-1];      // periods into that step
  real slot_grid [0:SLOTS-1];            // h, periods
  real slot_span [0:SLOTS-1];            // ns
  int  slot_steps [0:SLOTS-1];
  int  next_slot;

  task prepare_slot(input int slot, input real span);
    real offset, rest, h, sum;
    int count;
    count = $rtoi(span / period * steps + 0.5);
    if (count < 1) count = 1;
    h = span / count / period;
    exponential(h);
    for (int row = 0; row < ROWS; row++)
      for (int j = 0; j < SIZE; j++) gain[(slot*ROWS + row)*SIZE + j] = power[row*SIZE + j];
    for (int k = 0; k < 5; k++) begin
      lag_step[slot*5 + k] = tau[k] > 0.0 ? $exp(-h / tau[k]) : 0.0;
      lag_half[slot*5 + k] = tau[k] > 0.0 ? $exp(-0.5 * h / tau[k]) : 0.0;
    end

    // TAP SWITCHES: over the rest of the step, exp(M rest) = exp(M h) exp(-M offset)
    for (int k = 0; k < 5; k++) begin
      offset = tap_edge[k] * period;
      switch_step[slot*5 + k] = $rtoi(offset / (span / count));
      if (switch_step[slot*5 + k] >= count) switch_step[slot*5 + k] = count - 1;
      offset = offset / period - switch_step[slot*5 + k] * h;
      switch_offset[slot*5 + k] = offset;
      rest = h - offset;
      exponential(-offset);
      for (int row = 0; row < ROWS; row++)
        for (int j = 0; j < SIZE; j++) begin
          sum = 0.0;
          for (int i = 0; i < SIZE; i++) sum += gain[(slot*ROWS + row)*SIZE + i] * power[i*SIZE + j];
          term[row*SIZE + j] = sum;
        end
      for (int row = 0; row < ROWS; row++)
        jump[(slot*5 + k)*ROWS + row] = (k < 4 ? fir[k] * term[row*SIZE + FIR] : term[row*SIZE + KC])
                                      - (tau[k] > 0.0 ? term[row*SIZE + LAG + k] : 0.0);
      lag_rest[slot*5 + k] = tau[k] > 0.0 ? $exp(-rest / tau[k]) : 0.0;
    end
    slot_span[slot] = span;
    slot_steps[slot] = count;
    slot_grid[slot] = h;
  endtask

  task find_slot(input real span, output int slot);
    for (slot = 0; slot < SLOTS; slot++) if (slot_span[slot] == span) return;
    slot = next_slot;
    next_slot = (next_slot + 1) % SLOTS;
    prepare_slot(slot, span);
  endtask

  task configure();
    real trimmed;
    if (mode !== 1'b0 && mode !== 1'b1) $fatal(1, "cupfir_model: mode is %b at %0t", mode, $time);
    if ($isunknown(trim)) $fatal(1, "cupfir_model: trim is %b at %0t", trim, $time);
    period = mode ? PERIOD_FAST : PERIOD_SLOW;
    kc = mode ? kc_fast : kc_slow;
    k2 = mode ? k2_fast : k2_slow;
    theta_built = (mode ? theta_fast : theta_slow) * theta_gain;
    trimmed = rc_gain * bank_units(mode, fit_code[2:0]) / bank_units(mode, trim);
    g1_trimmed = g1 * trimmed;
    g2_trimmed = g2 * trimmed;
    fir_conductance = (1.0 + fir[0] + fir[1] + fir[2] + fir[3]) / vref;
    kc_conductance = (1.0 + kc * k1) / (vref * k1);
    y_volts = vref * k1 * k2;
    unit_current = vref / (2.0 * rin);
    build_system();
    for (int slot = 0; slot < SLOTS; slot++) slot_span[slot] = -1.0;
    next_slot = 0;
    configured_key = int'({mode, trim});
  endtask

  // OTA ERRORS
  // Each OTA's virtual-ground error changes the current of every resistor on its virtual ground,
  // and its output current, into the feedback and R2 together, is limited to ota_imax.
  real e1_error, e2_error;

  task ota_errors(input real u, input real fir_current, input real kc_current, input real x1,
                  input real v2s, input real w2s, input real w2ds);
    real e1, e2, load, current, y;
    e1 = u - fir_current;
    load = k2 * x1;                      // R2 on x1, in full-scale currents
    e1_error = 0.0;
    if (has_table[0])
      e1_error = -fir_conductance * table_lookup(0, unit_current * (e1 + load), vref * k1 * x1);
    current = unit_current * (e1 + e1_error + load);
    if (ota_imax[0] > 0.0 && (current > ota_imax[0] || current < -ota_imax[0])) begin
      slewing[0]++;
      e1_error = (current > 0.0 ? ota_imax[0] : -ota_imax[0]) / unit_current - load - e1;
    end

    e2 = x1 - kc * kc_current;
    e2_error = 0.0;
    if (has_table[1]) begin
      y = int2_output(v2s, w2s, w2ds, e2);
      e2_error = -kc_conductance * table_lookup(1, unit_current * k2 * e2, y_volts * y);
    end
    current = unit_current * k2 * (e2 + e2_error);
    if (ota_imax[1] > 0.0 && (current > ota_imax[1] || current < -ota_imax[1])) begin
      slewing[1]++;
      e2_error = (current > 0.0 ? ota_imax[1] : -ota_imax[1]) / (unit_current * k2) - e2;
    end
  endtask

  function real fir_current();
    return fir_drive + fir[0] * lag[0] + fir[1] * lag[1] + fir[2] * lag[2] + fir[3] * lag[3];
  endfunction

  // Tap switches launched by the last clock edge: their taps, new drives and the jitter of the edge
  int  switches, first_switch;
  int  switch_tap [0:2];
  real switch_drive [0:2];
  real edge_shift;                       // periods

  // ONE STEP, one row of exp(M h) for each state
  real u_step, slope;
  real next_v1, next_w1, next_w1d, next_v2, next_w2, next_w2d;
  real drive_before [0:4], lag_before [0:4];
  bit  switched [0:4];
  int  row_base;

  // int1 sees neither int2 nor the kc tap
  `define CUPFIR_ROW1(r) (gain[row_base + (r)*SIZE + V1] * v1 + gain[row_base + (r)*SIZE + W1] * w1 \
      + gain[row_base + (r)*SIZE + W1D] * w1d + gain[row_base + (r)*SIZE + U] * u_step \
      + gain[row_base + (r)*SIZE + SLOPE] * slope + gain[row_base + (r)*SIZE + FIR] * fir_drive)
  `define CUPFIR_LAGS1(r) (gain[row_base + (r)*SIZE + LAG] * lag[0] + gain[row_base + (r)*SIZE + LAG+1] * lag[1] \
      + gain[row_base + (r)*SIZE + LAG+2] * lag[2] + gain[row_base + (r)*SIZE + LAG+3] * lag[3])
  `define CUPFIR_ROW(r) (gain[row_base + (r)*SIZE + V1] * v1 + gain[row_base + (r)*SIZE + W1] * w1 \
      + gain[row_base + (r)*SIZE + W1D] * w1d + gain[row_base + (r)*SIZE + V2] * v2 \
      + gain[row_base + (r)*SIZE + W2] * w2 + gain[row_base + (r)*SIZE + W2D] * w2d \
      + gain[row_base + (r)*SIZE + U] * u_step + gain[row_base + (r)*SIZE + SLOPE] * slope \
      + gain[row_base + (r)*SIZE + FIR] * fir_drive + gain[row_base + (r)*SIZE + KC] * kc_drive)
  `define CUPFIR_LAGS(r) (gain[row_base + (r)*SIZE + LAG] * lag[0] + gain[row_base + (r)*SIZE + LAG+1] * lag[1] \
      + gain[row_base + (r)*SIZE + LAG+2] * lag[2] + gain[row_base + (r)*SIZE + LAG+3] * lag[3] \
      + gain[row_base + (r)*SIZE + LAG+4] * lag[4])
  `define CUPFIR_ERRORS(r) (gain[row_base + (r)*SIZE + E1] * e1_error + gain[row_base + (r)*SIZE + E2] * e2_error)

  task linear_step();
    next_v1 = `CUPFIR_ROW1(V1);
    next_v2 = `CUPFIR_ROW(V2);
    if (kind1 > 0) next_w1 = `CUPFIR_ROW1(W1);
    if (kind1 > 1) next_w1d = `CUPFIR_ROW1(W1D);
    if (kind2 > 0) next_w2 = `CUPFIR_ROW(W2);
    if (kind2 > 1) next_w2d = `CUPFIR_ROW(W2D);
    if (lagging) begin
      next_v1 += `CUPFIR_LAGS1(V1);
      next_v2 += `CUPFIR_LAGS(V2);
      if (kind1 > 0) next_w1 += `CUPFIR_LAGS1(W1);
      if (kind1 > 1) next_w1d += `CUPFIR_LAGS1(W1D);
      if (kind2 > 0) next_w2 += `CUPFIR_LAGS(W2);
      if (kind2 > 1) next_w2d += `CUPFIR_LAGS(W2D);
    end
  endtask

  task add_errors();
    next_v1 += `CUPFIR_ERRORS(V1);
    next_v2 += `CUPFIR_ERRORS(V2);
    next_w1 += `CUPFIR_ERRORS(W1);
    next_w1d += `CUPFIR_ERRORS(W1D);
    next_w2 += `CUPFIR_ERRORS(W2);
    next_w2d += `CUPFIR_ERRORS(W2D);
  endtask

  `undef CUPFIR_ROW1
  `undef CUPFIR_LAGS1
  `undef CUPFIR_ROW
  `undef CUPFIR_LAGS
  `undef CUPFIR_ERRORS

  // The switches of step n: each adds its drive change times its jump, and its lag restarts.
  task switch_taps(input int slot, input int n);
    int tap, base;
    real change;
    first_switch = -1;
    for (int k = 0; k < 5; k++) switched[k] = 0;
    for (int i = 0; i < switches; i++) begin
      tap = switch_tap[i];
      if (switch_step[slot*5 + tap] != n) begin
        if (switch_step[slot*5 + tap] > n && (first_switch < 0 || switch_step[slot*5 + tap] < first_switch))
          first_switch = switch_step[slot*5 + tap];
        continue;
      end
      change = switch_drive[i] - tap_drive[tap];
      base = (slot*5 + tap) * ROWS;
      next_v1 += change * jump[base + V1];
      next_w1 += change * jump[base + W1];
      next_w1d += change * jump[base + W1D];
      next_v2 += change * jump[base + V2];
      next_w2 += change * jump[base + W2];
      next_w2d += change * jump[base + W2D];
      // a late edge leaves the old drive on for longer, and its charge goes into the integrator
      if (tap < 4) next_v1 += g1_trimmed * fir[tap] * change * edge_shift;
      else next_v2 += g2_trimmed * kc * change * edge_shift;
      if (tau[tap] > 0.0) lag[tap] += (tap_drive[tap] - switch_drive[i]) * lag_rest[slot*5 + tap];
      tap_drive[tap] = switch_drive[i];
      switched[tap] = 1;
    end
    fir_drive = fir[0] * tap_drive[0] + fir[1] * tap_drive[1] + fir[2] * tap_drive[2] + fir[3] * tap_drive[3];
    kc_drive = tap_drive[4];
  endtask

  // OTA errors of step n, held over it: evaluated at the middle of the step, or on a step with tap
  // switches at the middle of the part before the first switch and of the part after it, weighted by
  // their lengths. States are taken linear across the step.
  task step_errors(input int slot, input int n);
    real h, first, weight, moment, fraction, fir_sum, kc_sum, current, e1_sum, e2_sum, x1_start, x1_end;
    h = slot_grid[slot];
    first = h;
    for (int k = 0; k < 5; k++)
      if (switched[k] && switch_offset[slot*5 + k] < first) first = switch_offset[slot*5 + k];
    if (first >= h) first = 0.0;         // no switch: the whole step comes after it
    x1_start = int1_output(v1, w1, w1d);
    x1_end = int1_output(next_v1, next_w1, next_w1d);
    e1_sum = 0.0;
    e2_sum = 0.0;
    for (int part = 0; part < 2; part++) begin
      if (part == 0) begin
        moment = 0.5 * first;
        weight = first / h;
      end else begin
        moment = 0.5 * (first + h);
        weight = 1.0 - first / h;
      end
      if (weight <= 0.0) continue;
      fir_sum = 0.0;
      kc_sum = 0.0;
      if (first == 0.0) begin
        // no switch: drives as they were, lags half a step on
        fir_sum = fir_drive + fir[0] * lag_before[0] * lag_half[slot*5] + fir[1] * lag_before[1] * lag_half[slot*5 + 1]
                + fir[2] * lag_before[2] * lag_half[slot*5 + 2] + fir[3] * lag_before[3] * lag_half[slot*5 + 3];
        kc_sum = kc_drive + lag_before[4] * lag_half[slot*5 + 4];
      end else begin
        for (int k = 0; k < 5; k++) begin
          if (switched[k] && switch_offset[slot*5 + k] <= moment)
            current = tap_drive[k] + (tau[k] > 0.0 ? (lag_before[k] * $exp(-switch_offset[slot*5 + k] / tau[k])
                      + drive_before[k] - tap_drive[k]) * $exp(-(moment - switch_offset[slot*5 + k]) / tau[k]) : 0.0);
          else
            current = drive_before[k] + (tau[k] > 0.0 ? lag_before[k] * $exp(-moment / tau[k]) : 0.0);
          if (k < 4) fir_sum += fir[k] * current;
          else kc_sum = current;
        end
      end
      fraction = moment / h;
      ota_errors(u_step + slope * moment, fir_sum, kc_sum, x1_start + fraction * (x1_end - x1_start),
                 v2 + fraction * (next_v2 - v2), w2 + fraction * (next_w2 - w2), w2d + fraction * (next_w2d - w2d));
      e1_sum += weight * e1_error;
      e2_sum += weight * e2_error;
    end
    e1_error = e1_sum;
    e2_error = e2_sum;
  endtask

  // Integrate from the last clock edge to now, at the fixed count of steps of this half period.
  task advance();
    real now, span, u_now, sigma, grid;
    int slot, count;
    now = $realtime;
    // Spans are rounded to 0.1 ps, so that a clock with rounded edges reuses its step gains.
    span = $rtoi((now - t_last) * 1e4 + 0.5) / 1e4;
    u_now = vin / vref;
    if (!run || span <= 0.0) begin
      if (!run) clear_loop();
      t_last = now;
      u_last = u_now;
      return;
    end
    find_slot(span, slot);
    count = slot_steps[slot];
    row_base = slot * ROWS * SIZE;
    grid = span / count / period;
    slope = (u_now - u_last) / span * period;
    sigma = noise_density > 0.0 ? noise_density / vref / $sqrt(2.0 * grid * period * 1e-9) : 0.0;
    first_switch = -1;
    for (int i = 0; i < switches; i++)
      if (first_switch < 0 || switch_step[slot*5 + switch_tap[i]] < first_switch)
        first_switch = switch_step[slot*5 + switch_tap[i]];
    next_w1 = 0.0; next_w1d = 0.0; next_w2 = 0.0; next_w2d = 0.0;

    for (int n = 0; n < count; n++) begin
      u_step = u_last + slope * n * grid;
      if (sigma > 0.0) u_step += sigma * gaussian();
      if (nonlinear)
        for (int k = 0; k < 5; k++) begin
          drive_before[k] = tap_drive[k];
          lag_before[k] = lag[k];
          switched[k] = 0;
        end
      linear_step();
      if (lagging) begin
        lag[0] *= lag_step[slot*5];
        lag[1] *= lag_step[slot*5 + 1];
        lag[2] *= lag_step[slot*5 + 2];
        lag[3] *= lag_step[slot*5 + 3];
        lag[4] *= lag_step[slot*5 + 4];
      end
      if (n == first_switch) switch_taps(slot, n);

      if (nonlinear) begin
        step_errors(slot, n);
        add_errors();
      end
      v1 = next_v1; w1 = next_w1; w1d = next_w1d;
      v2 = next_v2; w2 = next_w2; w2d = next_w2d;
    end
    switches = 0;
    t_last = now;
    u_last = u_now;
  endtask

  // Tap switches of one clock edge; jitter moves the edge, and so every tap that it launches.
  task launch(input int first, input int second, input int third, input logic first_bit,
              input logic second_bit, input logic third_bit);
    edge_shift = jitter > 0.0 ? jitter * 1e9 * gaussian() / period : 0.0;
    switch_tap[0] = first;
    switch_drive[0] = first_bit ? 1.0 : -1.0;
    switch_tap[1] = second;
    switch_drive[1] = second_bit ? 1.0 : -1.0;
    switch_tap[2] = third;
    switch_drive[2] = third_bit ? 1.0 : -1.0;
    switches = third < 0 ? 2 : 3;
  endtask

  task clear_loop();
    v1 = 0.0; w1 = 0.0; w1d = 0.0;
    v2 = 0.0; w2 = 0.0; w2d = 0.0;
    switches = 0;
    for (int k = 0; k < 5; k++) begin
      tap_drive[k] = -1.0;
      lag[k] = 0.0;
    end
    fir_drive = -(fir[0] + fir[1] + fir[2] + fir[3]);
    kc_drive = -1.0;
  endtask

  // COMPARATOR
  // Decides on y at the rising edge against a threshold that leans away from its last decision.
  // Near balance it regenerates slowly, and a decision later than the falling edge misses the
  // main-tap flip-flop, which then takes the comparator's previous output.
  integer trace_file, decisions_file;
  real x1_now, y_now;

  task decide();
    real threshold, overdrive, delay, e2;
    int forced;
    x1_now = int1_output(v1, w1, w1d);
    e2 = x1_now - kc * (kc_drive + lag[4]);
    if (nonlinear) begin
      ota_errors(u_last, fir_current(), kc_drive + lag[4], x1_now, v2, w2, w2d);
      e2 += e2_error;
    end
    y_now = int2_output(v2, w2, w2d, e2);
    threshold = (comp_offset + (dq ? comp_memory : -comp_memory)) / y_volts;
    dq_before = dq;
    dq = y_now >= threshold;
    // Icarus does not short-circuit a system function, so the file is tested on its own
    if (decisions_file != 0)
      if ($fscanf(decisions_file, "%d", forced) == 1) dq = forced != 0;
    overdrive = (y_now - threshold) * y_volts;
    if (overdrive < 0.0) overdrive = -overdrive;
    delay = comp_delay;
    if (comp_regen > 0.0 && overdrive < comp_overdrive)
      delay += comp_regen * $ln(comp_overdrive / (overdrive > 1e-15 ? overdrive : 1e-15));
    decided_at = $realtime + delay * 1e9;
    if (trace_file != 0) $fdisplay(trace_file, "%.6f %0d %.15e %.15e", $realtime, dq, y_now, x1_now);
    decisions++;
  endtask

  // CLOCK EDGES
  always @(posedge clk) begin
    if (int'({mode, trim}) !== configured_key) configure();
    advance();
    if (run) begin
      decide();
      q1 = q0;
      q3 = q2;
      bs <= #(tap_edge[1] * period) q1;
      launch(1, 3, -1, q1, q3, 1'b0);  // f1 and f3
    end
    sampled = rst_n && overload_n;
  end

  always @(negedge clk) begin
    logic equal, carry, was_running;
    if (int'({mode, trim}) !== configured_key) configure();
    advance();
    if (run) begin
      q0 = $realtime >= decided_at ? dq : dq_before;
      if ($realtime < decided_at) late_decisions++;
      q2 = q1;
      launch(0, 4, 2, q0, q0, q2);    // f0, kc and f2
    end

    // OVERLOAD COUNTER
    // Falling edges are counted while bs and q3 agree, and always while the overload stage is set.
    equal = q1 == q3;
    if ((equal || !overload_n) && rst_n) begin
      carry = overload_count == 15;
      overload_count = (overload_count + 1) % 16;
      if (carry) overload_n = !overload_n;
    end else
      overload_count = 0;

    // RELEASE on a falling edge, after a rising edge that saw no request
    was_running = run;
    run = sampled && rst_n && overload_n;
    if (!run) sampled = 0;
    if (was_running && !run) stop_loop();
  end

  task stop_loop();
    run = 0;
    sampled = 0;
    q0 = 0; q1 = 0; q2 = 0; q3 = 0;
    bs <= 1'b0;
    clear_loop();
  endtask

  always @(negedge rst_n) begin
    overload_n = 0;
    overload_count = 0;
    stop_loop();
  end

  // START
  initial begin
    fir[0] = real_arg("fir0", 0.3);
    fir[1] = real_arg("fir1", 0.3);
    fir[2] = real_arg("fir2", 0.3);
    fir[3] = real_arg("fir3", 0.1);
    kc_fast = real_arg("kc", KC_FAST);
    kc_slow = real_arg("kc", KC_SLOW);
    theta_fast = real_arg("theta", THETA_FAST);
    theta_slow = real_arg("theta", THETA_SLOW);
    k1 = real_arg("k1", K1);
    k2_fast = real_arg("k2", K2_FAST);
    k2_slow = real_arg("k2", K2_SLOW);
    vref = real_arg("vref", 0.8);
    rin = real_arg("rin", 30e3);

    g1 = real_arg("g1", 1.0);
    p1 = real_arg("p1", 0.0);
    c1 = real_arg("c1", 0.0);
    d1 = real_arg("d1", 0.0);
    a1 = real_arg("a1", 0.0);
    b1 = real_arg("b1", 0.0);
    g2 = real_arg("g2", 1.0);
    p2 = real_arg("p2", 0.0);
    c2 = real_arg("c2", 0.0);
    d2 = real_arg("d2", 0.0);
    a2 = real_arg("a2", 0.0);
    b2 = real_arg("b2", 0.0);
    theta_gain = real_arg("theta_gain", 1.0);
    kind1 = pole_order(1, a1, b1, c1, d1);
    kind2 = pole_order(2, a2, b2, c2, d2);

    rc_gain = real_arg("rc_gain", 1.0);
    fit_code = int_arg("fit_code", 3);
    if (fit_code < 0 || fit_code > 7) $fatal(1, "cupfir_model: fit_code %0d is outside 0 to 7", fit_code);

    tap_edge[0] = real_arg("edge_f0", 0.0);
    tap_edge[1] = real_arg("edge_f1", 0.0);
    tap_edge[2] = real_arg("edge_f2", 0.0);
    tap_edge[3] = real_arg("edge_f3", 0.0);
    tap_edge[4] = real_arg("edge_kc", 0.0);
    tau[0] = real_arg("tau_f0", 0.0);
    tau[1] = real_arg("tau_f1", 0.0);
    tau[2] = real_arg("tau_f2", 0.0);
    tau[3] = real_arg("tau_f3", 0.0);
    tau[4] = real_arg("tau_kc", 0.0);
    lagging = 0;
    for (int k = 0; k < 5; k++) begin
      if (tap_edge[k] < 0.0 || tap_edge[k] >= 0.45 || tau[k] < 0.0)
        $fatal(1, "cupfir_model: tap %0d has edge %g and tau %g periods; edges must lie in [0, 0.45)",
               k, tap_edge[k], tau[k]);
      if (tau[k] > 0.0) lagging = 1;
    end

    ota_table[0] = string_arg("ota1_table");
    ota_table[1] = string_arg("ota2_table");
    for (int ota = 0; ota < 2; ota++) if (ota_table[ota] != "") read_table(ota, ota_table[ota]);
    ota_imax[0] = real_arg("ota1_imax", 0.0);
    ota_imax[1] = real_arg("ota2_imax", 0.0);
    has_table[0] = ota_table[0] != "";
    has_table[1] = ota_table[1] != "";
    nonlinear = has_table[0] || has_table[1] || ota_imax[0] > 0.0 || ota_imax[1] > 0.0;

    comp_offset = real_arg("comp_offset", 0.0);
    comp_memory = real_arg("comp_memory", 0.0);
    comp_delay = real_arg("comp_delay", 0.0);
    comp_regen = real_arg("comp_regen", 0.0);
    comp_overdrive = real_arg("comp_overdrive", 10e-3);

    noise_density = real_arg("noise_density", 0.0);
    jitter = real_arg("jitter", 0.0);
    seed = int_arg("seed", 1);
    // A linear run is exact at one step a half period; the OTA errors need a finer one.
    steps = int_arg("steps", nonlinear ? 8 : 2);
    if (steps < 2) $fatal(1, "cupfir_model: steps %0d must be at least 2", steps);

    // splitmix64 of the seed
    random_state = longint'(seed) + 64'h9E3779B97F4A7C15;
    random_state = (random_state ^ (random_state >> 30)) * 64'hBF58476D1CE4E5B9;
    random_state = (random_state ^ (random_state >> 27)) * 64'h94D049BB133111EB;
    random_state = random_state ^ (random_state >> 31);
    has_spare = 0;

    trace_name = string_arg("trace");
    decisions_name = string_arg("decisions");
    trace_file = 0;
    decisions_file = 0;
    if (trace_name != "") trace_file = $fopen(trace_name, "w");
    if (decisions_name != "") decisions_file = $fopen(decisions_name, "r");
    if (trace_name != "" && trace_file == 0) $fatal(1, "cupfir_model: cannot write %s", trace_name);
    if (decisions_name != "" && decisions_file == 0) $fatal(1, "cupfir_model: cannot read %s", decisions_name);

    configured_key = -1;
    t_last = 0.0;
    u_last = 0.0;
    e1_error = 0.0;
    e2_error = 0.0;
    edge_shift = 0.0;
    dq = 0;
    dq_before = 0;
    decided_at = 0.0;
    decisions = 0;
    late_decisions = 0;
    slewing[0] = 0;
    slewing[1] = 0;
    table_clamps[0] = 0;
    table_clamps[1] = 0;
    for (int axis = 0; axis < 4; axis++) last_cell[axis] = 0;
    overload_n = 0;
    overload_count = 0;
    stop_loop();
  end

  final begin
    $display("cupfir_model: %0d decisions, %0d late, slewing steps %0d and %0d, table clamps %0d and %0d",
             decisions, late_decisions, slewing[0], slewing[1], table_clamps[0], table_clamps[1]);
    if (trace_file != 0) $fclose(trace_file);
  end

endmodule
