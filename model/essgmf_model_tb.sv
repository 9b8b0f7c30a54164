// Testbench that measures the real-number model's response and distortion with sine inputs.
`timescale 1ns / 1ps

module essgmf_model_tb;

  localparam real STEP_NS = 1.0;
  localparam real PI = 3.14159265358979;

  real vdd = 1.2;
  real iref = 10e-6;
  real inp, inn;
  real outp, outn, vcm, i_vdd;
  logic en = 1'b0;
  logic qfg_rst = 1'b1;
  logic trim2, trim1, trim0;
  logic bias_ok;

  essgmf_model #(.STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .iref(iref), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .en(en), .qfg_rst(qfg_rst), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .bias_ok(bias_ok), .i_vdd(i_vdd)
  );

  // STIMULUS
  real amplitude = 0.0;  // V, differential peak
  real frequency = 0.0;  // Hz, 0 for a dc input
  real start_ns = 0.0;

  always #(STEP_NS) begin
    if (frequency == 0.0) begin
      inp = 0.6 + 0.5 * amplitude;
      inn = 0.6 - 0.5 * amplitude;
    end else begin
      inp = 0.6 + 0.5 * amplitude * $sin(2.0 * PI * frequency * ($realtime - start_ns) * 1e-9);
      inn = 0.6 - 0.5 * amplitude * $sin(2.0 * PI * frequency * ($realtime - start_ns) * 1e-9);
    end
  end

  // CORRELATION
  // Output against sine and cosine of the first and third harmonics over whole periods.
  real sum_s1, sum_c1, sum_s3, sum_c3, sum_dc;
  integer samples;
  logic measuring = 1'b0;
  real phase, out_diff;

  always #(STEP_NS) if (measuring) begin
    out_diff = outp - outn;
    phase = 2.0 * PI * frequency * ($realtime - start_ns) * 1e-9;
    sum_s1 += out_diff * $sin(phase);
    sum_c1 += out_diff * $cos(phase);
    sum_s3 += out_diff * $sin(3.0 * phase);
    sum_c3 += out_diff * $cos(3.0 * phase);
    sum_dc += out_diff;
    samples += 1;
  end

  task automatic measure(input real settle_ns, input real window_ns);
    real periods;
    start_ns = $realtime;
    #(settle_ns);
    if (frequency > 0.0) begin
      periods = $ceil(window_ns * 1e-9 * frequency);
      window_ns = periods / frequency * 1e9;
    end
    sum_s1 = 0.0; sum_c1 = 0.0; sum_s3 = 0.0; sum_c3 = 0.0; sum_dc = 0.0;
    samples = 0;
    measuring = 1'b1;
    #(window_ns);
    measuring = 1'b0;
  endtask

  // RUN
  string mode, list_name, out_name;
  integer list_file, out_file, count;
  real value, first, third, test_frequency;
  integer trim_code;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "ac";
    if (!$value$plusargs("list=%s", list_name)) $fatal(1, "essgmf_model_tb: no +list");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "essgmf_model_tb: no +out");
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 4;
    if (!$value$plusargs("freq=%f", test_frequency)) test_frequency = 200e3;
    {trim2, trim1, trim0} = trim_code[2:0];
    inp = 0.6;
    inn = 0.6;

    list_file = $fopen(list_name, "r");
    if (list_file == 0) $fatal(1, "essgmf_model_tb: cannot read %s", list_name);
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "essgmf_model_tb: cannot write %s", out_name);

    // wake with the QFG gates tied
    #100 en = 1'b1;
    #10000;
    if (bias_ok !== 1'b1) $fatal(1, "essgmf_model_tb: bias_ok low 10 us after enable");

    while (!$feof(list_file)) begin
      count = $fscanf(list_file, "%f\n", value);
      if (count != 1) $fatal(1, "essgmf_model_tb: unreadable line in %s", list_name);

      // frequency response, 10 mV differential
      if (mode == "ac") begin
        frequency = value;
        amplitude = 0.01;
        if (frequency == 0.0) begin
          measure(20000.0, 1000.0);
          $fwrite(out_file, "0 %.9e\n", (sum_dc / samples) / amplitude);
        end else begin
          measure(6000.0, 3000.0);
          first = 2.0 * $sqrt(sum_s1 * sum_s1 + sum_c1 * sum_c1) / samples;
          $fwrite(out_file, "%.9e %.9e\n", frequency, first / amplitude);
        end

      // third harmonic against amplitude
      end else if (mode == "hd3") begin
        frequency = test_frequency;
        amplitude = value;
        measure(6000.0, 4.0e9 / frequency);
        first = 2.0 * $sqrt(sum_s1 * sum_s1 + sum_c1 * sum_c1) / samples;
        third = 2.0 * $sqrt(sum_s3 * sum_s3 + sum_c3 * sum_c3) / samples;
        $fwrite(out_file, "%.9e %.9e %.9e\n", amplitude, first, third);
      end else $fatal(1, "essgmf_model_tb: unknown mode %s", mode);
    end

    $fclose(list_file);
    $fclose(out_file);
    $finish;
  end

endmodule
