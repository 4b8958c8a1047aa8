`timescale 1ns / 1ps

// Real-number model of the LADE analog core: preamplifier, transconductor, trim
// DAC and the two integrate-and-fire paths, with the figures of one corner (or
// one mismatch sample) read from a parameter file. Each path fires at
// f = I/(Q + I*T) from the sink current that the transconductor and the DAC take
// from its integrator, and the two paths pull each other's phase (Adler), so
// near zero input they lock over +/-K. The preamplifier is a gain with a
// high-pass, a closed-loop lag, an offset that moves from its init-closed to its
// in-use value when init opens, and seeded noise in use.
module lade_model_core (
    input  real        in,
    input  real        vref,
    input  real        vrgm,
    input  logic       init,
    input  logic       short,
    input  logic [5:0] trim,
    output logic       pulse_p,
    output logic       pulse_n
);

  localparam real PI = 3.14159265358979;
  localparam real PULSE_S = 50e-9;
  localparam int GM_POINTS = 256;
  localparam int NOISE_SAMPLES = 65536;

  // parameters of the corner
  real gain, fhp, tau_cl, vos_closed, vos_open, vos_final, kick, coupling;
  real q_a, t_a, q_b, t_b;
  real gm_v[GM_POINTS], gm_p[GM_POINTS], gm_n[GM_POINTS];
  int gm_count;
  real dac_p[64], dac_n[64];
  real noise_step;
  real noise[NOISE_SAMPLES];
  int noise_count;

  // run options: +params=FILE; +hp_skip_s=S lets the high-pass settle as if S
  // seconds had passed at the moment init opens, so a build with a short wait
  // sees the output where the production wait would leave it; +hp_scale=R
  // speeds the high-pass up R times (R far below 1 holds it, for sweeps);
  // +phase_b=X starts path b X of a period after path a
  string params_file;
  real hp_scale = 1.0;
  real hp_skip_s = 0.0;
  real phase_b = 0.0;

  function automatic void fail(input string text);
    $display("lade_model: %s", text);
    $fatal(1, "lade_model: %s", text);
  endfunction

  localparam int SCALARS = 10;

  // every scalar key, in the order of scalar_name
  function automatic string scalar_name(input int index);
    case (index)
      0: return "gain";
      1: return "fhp";
      2: return "tau_cl";
      3: return "vos_closed";
      4: return "vos_open";
      5: return "kick";
      6: return "coupling";
      7: return "noise_step";
      8: return "path_a";
      9: return "path_b";
      default: return "";
    endcase
  endfunction

  task automatic read_params();
    int fd, code, index;
    string key, rest;
    real a, b, c;
    bit seen[SCALARS];
    bit final_seen;

    if (!$value$plusargs("params=%s", params_file)) fail("no +params=FILE");
    void'($value$plusargs("hp_scale=%f", hp_scale));
    void'($value$plusargs("hp_skip_s=%f", hp_skip_s));
    void'($value$plusargs("phase_b=%f", phase_b));
    fd = $fopen(params_file, "r");
    if (fd == 0) fail({"cannot open ", params_file});
    gm_count = 0;
    noise_count = 0;
    for (int k = 0; k < SCALARS; k++) seen[k] = 1'b0;
    final_seen = 1'b0;
    for (int k = 0; k < 64; k++) begin
      dac_p[k] = -1.0;
      dac_n[k] = -1.0;
    end

    while ($fscanf(fd, " %s", key) == 1) begin
      index = -1;
      for (int k = 0; k < SCALARS; k++) if (key == scalar_name(k)) index = k;
      if (index >= 0) begin
        if (seen[index]) fail({"repeated ", key});
        seen[index] = 1'b1;
      end

      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
      end else if (key == "vos_final") begin
        if (final_seen) fail("repeated vos_final");
        final_seen = 1'b1;
        if ($fscanf(fd, " %f", vos_final) != 1) fail("no number after vos_final");
      end else if (index >= 8) begin
        if ($fscanf(fd, " %f %f", a, b) != 2) fail({"two numbers wanted after ", key});
        if (index == 8) begin
          q_a = a;
          t_a = b;
        end else begin
          q_b = a;
          t_b = b;
        end
      end else if (index >= 0 || key == "noise") begin
        if ($fscanf(fd, " %f", a) != 1) fail({"no number after ", key});
        case (index)
          0: gain = a;
          1: fhp = a;
          2: tau_cl = a;
          3: vos_closed = a;
          4: vos_open = a;
          5: kick = a;
          6: coupling = a;
          7: noise_step = a;
          default: begin
            if (noise_count >= NOISE_SAMPLES) fail("too many noise samples");
            noise[noise_count] = a;
            noise_count++;
          end
        endcase
      end else if (key == "gm") begin
        if ($fscanf(fd, " %f %f %f", a, b, c) != 3) fail("three numbers wanted after gm");
        if (gm_count >= GM_POINTS) fail("too many gm points");
        if (gm_count > 0 && a <= gm_v[gm_count-1]) fail("gm points not ascending");
        gm_v[gm_count] = a;
        gm_p[gm_count] = b;
        gm_n[gm_count] = c;
        gm_count++;
      end else if (key == "dac") begin
        if ($fscanf(fd, " %d %f %f", code, b, c) != 3) fail("three numbers wanted after dac");
        if (code < 0 || code > 63) fail("dac code outside 0..63");
        dac_p[code] = b;
        dac_n[code] = c;
      end else begin
        fail({"unknown key ", key});
      end
    end
    $fclose(fd);

    for (int k = 0; k < SCALARS; k++) if (!seen[k]) fail({"no ", scalar_name(k)});
    // the final pair's state (init open, short asserted) where it was measured
    if (!final_seen) vos_final = vos_open;
    if (gm_count < 5) fail("fewer than 5 gm points");
    for (int k = 0; k < 64; k++)
      if (dac_p[k] < 0.0 || dac_n[k] < 0.0) fail($sformatf("dac code %0d missing", k));
    if (gain <= 0.0 || fhp <= 0.0 || tau_cl <= 0.0 || q_a <= 0.0 || q_b <= 0.0 || t_a < 0.0
        || t_b < 0.0 || coupling < 0.0 || noise_step <= 0.0 || hp_scale <= 0.0 || hp_skip_s < 0.0)
      fail("a parameter is out of its range");
  endtask

  // transconductor: sink currents out of ia and ib at v = amp - vrgm
  function automatic real sink(input real v, input bit side_n);
    int k;
    real share;
    if (v < gm_v[0] || v > gm_v[gm_count-1])
      fail($sformatf("transconductor input %g V outside the table", v));
    k = 0;
    while (k < gm_count - 2 && v > gm_v[k+1]) k++;
    share = (v - gm_v[k]) / (gm_v[k+1] - gm_v[k]);
    return side_n ? gm_n[k] + share * (gm_n[k+1] - gm_n[k])
                  : gm_p[k] + share * (gm_p[k+1] - gm_p[k]);
  endfunction

  // each path: f = I/(Q + I*T)
  function automatic real rate(input real current, input real charge, input real dead_time);
    return current / (charge + current * dead_time);
  endfunction

  function automatic real rate_a(input real v, input int code);
    return rate(sink(v, 1'b0) + dac_p[code], q_a, t_a);
  endfunction

  function automatic real rate_b(input real v, input int code);
    return rate(sink(v, 1'b1) + dac_n[code], q_b, t_b);
  endfunction

  // Static rate difference, without the phase pull, and the input that nulls
  // it at one code (bisection over the table; the difference falls with v).
  function automatic real rate_difference(input real v, input int code);
    return rate_a(v, code) - rate_b(v, code);
  endfunction

  // null_found is false where the null lies outside the table
  bit null_found;

  function automatic real null_input(input int code);
    real low, high, middle;
    low = gm_v[0];
    high = gm_v[gm_count-1];
    null_found = rate_difference(low, code) >= 0.0 && rate_difference(high, code) <= 0.0;
    if (!null_found) return 0.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (rate_difference(middle, code) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // preamplifier state
  // w is the electrode level that x has followed (its high-pass memory), and
  // offset the output's offset, which moves from vos_closed with the high-pass
  // time constant once init opens: to vos_final while short is still asserted
  // (the element's out-side gate is still held), then to vos_open. lagged is
  // the output after the closed loop's own time constant.
  real w, offset, lagged;
  real last_update, init_opened_at;
  real last_rate_a, last_rate_b;
  logic was_init;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real electrode();
    return short ? 0.0 : in - vref;
  endfunction

  function automatic real noise_now();
    int index;
    if (init) return 0.0;
    index = int'($floor((now_s() - init_opened_at) / noise_step));
    return (index >= 0 && index < noise_count) ? noise[index] : 0.0;
  endfunction

  function automatic real amp();
    real dt, tau_hp, settle, target, in_use;
    dt = now_s() - last_update;
    last_update = now_s();
    tau_hp = 1.0 / (2.0 * PI * fhp * hp_scale);

    in_use = short ? vos_final : vos_open;
    if (was_init) begin
      w = electrode();
      offset = vos_closed;
    end else begin
      settle = 1.0 - $exp(-dt / tau_hp);
      w += (electrode() - w) * settle;
      offset += (in_use - offset) * settle;
    end
    if (was_init && !init) begin
      init_opened_at = now_s();
      offset = in_use + (offset - in_use) * $exp(-hp_skip_s / tau_hp);
    end
    was_init = init;

    target = offset - gain * (electrode() - w);
    lagged += (target - lagged) * (1.0 - $exp(-dt / tau_cl));
    return vref + lagged + noise_now() + kick * (last_rate_a + last_rate_b);
  endfunction

  // converter paths
  // Each path takes its rate at its own firing and holds it for one period;
  // the pull is (K/2) sin(2 pi phase of the other path), which locks the two
  // when their rates differ by less than K.
  real fired_a, fired_b, period_a, period_b;

  initial begin
    read_params();
    last_update = 0.0;
    init_opened_at = 0.0;
    was_init = 1'b1;
    w = 0.0;
    offset = vos_closed;
    lagged = vos_closed;
    last_rate_a = 1e6;
    last_rate_b = 1e6;
    pulse_p = 1'b0;
    pulse_n = 1'b0;
    period_a = 1e-6;
    period_b = 1e-6;
    fired_a = -1.0;
    fired_b = -1.0;
  end

  function automatic real pulled(input real own, input real other_fired, input real other_period);
    real other_phase;
    if (other_fired < 0.0) return own;
    other_phase = (now_s() - other_fired) / other_period;
    return own + 0.5 * coupling * $sin(2.0 * PI * other_phase);
  endfunction

  initial begin : path_a
    real v, f;
    #100;
    forever begin
      v = amp() - vrgm;
      f = pulled(rate_a(v, trim), fired_b, period_b);
      last_rate_a = f;
      period_a = 1.0 / f;
      fired_a = now_s();
      pulse_p = 1'b1;
      #(PULSE_S * 1e9) pulse_p = 1'b0;
      #((period_a - PULSE_S) * 1e9);
    end
  end

  initial begin : path_b
    real v, f;
    #100;
    v = amp() - vrgm;
    #(phase_b / rate_b(v, trim) * 1e9);
    forever begin
      v = amp() - vrgm;
      f = pulled(rate_b(v, trim), fired_a, period_a);
      last_rate_b = f;
      period_b = 1.0 / f;
      fired_b = now_s();
      pulse_n = 1'b1;
      #(PULSE_S * 1e9) pulse_n = 1'b0;
      #((period_b - PULSE_S) * 1e9);
    end
  end

endmodule

// The channel: the analog core with the calibration logic driving its
// controls. The logic's lengths are in clocks, as in lade_cal.
module lade_model #(
    parameter int SETTLE       = 2048,
    parameter int WINDOW0      = 4000,
    parameter int WINDOW1      = 4000,
    parameter int WINDOW2      = 4000,
    parameter int WINDOW3      = 6000,
    parameter int WINDOW4      = 12000,
    parameter int HP_WAIT      = 4000000,
    parameter int FINAL_WINDOW = 400000,
    parameter int SHORT_WAIT   = 64,
    parameter int EXTRA_STEPS  = 2
) (
    input  real  in,
    input  real  vref,
    input  real  vrgm,
    input  real  iref,
    input  real  iptat,
    input  logic clk,
    input  logic rst_n,
    output wire  pulse_p,
    output wire  pulse_n,
    output logic done,
    input  real  vdd,
    input  real  vss
);

  wire init, short;
  wire [5:0] trim;

  lade_model_core core (
      .in(in),
      .vref(vref),
      .vrgm(vrgm),
      .init(init),
      .short(short),
      .trim(trim),
      .pulse_p(pulse_p),
      .pulse_n(pulse_n)
  );

  lade_cal #(
      .SETTLE(SETTLE),
      .WINDOW0(WINDOW0),
      .WINDOW1(WINDOW1),
      .WINDOW2(WINDOW2),
      .WINDOW3(WINDOW3),
      .WINDOW4(WINDOW4),
      .HP_WAIT(HP_WAIT),
      .FINAL_WINDOW(FINAL_WINDOW),
      .SHORT_WAIT(SHORT_WAIT),
      .EXTRA_STEPS(EXTRA_STEPS)
  ) calibration (
      .clk(clk),
      .rst_n(rst_n),
      .pulse_p(pulse_p),
      .pulse_n(pulse_n),
      .init(init),
      .short(short),
      .trim(trim),
      .done(done)
  );

endmodule
