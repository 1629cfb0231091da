// Draws of the model's comparator noise at each LUT sigma.
`timescale 1ns / 1ps

module noise_tb;

  localparam integer DRAWS = 100000;

  logic       clk = 1'b0;
  logic       comp;
  real        held;
  real        vin = 0.0;
  logic [9:0] word = '0;
  logic [5:0] trim = '0;
  logic       low = 1'b0;

  fracsar_analog analog (
    .clk(clk), .vin(vin), .sample(low), .cmp_en(low), .test_mode(low), .pd(low),
    .dp(word), .dn(word), .ep(low), .en(low), .trim_p(trim), .trim_n(trim),
    .dither_p(low), .dither_n(low), .comp(comp), .held(held)
  );

  real sigmas [0:3] = '{0.4, 0.55, 0.75, 1.0};

  // one line per sigma: the deviation of the draws and how many were whole numbers
  initial begin
    real value, sum, square, deviation;
    integer whole;
    #1;
    analog.seed = 20261223;
    foreach (sigmas[index]) begin
      sum = 0.0;
      square = 0.0;
      whole = 0;
      for (integer draw = 0; draw < DRAWS; draw++) begin
        value = analog.gaussian(sigmas[index]);
        sum += value;
        square += value * value;
        if (value == $floor(value)) whole++;
      end
      deviation = $sqrt(square / DRAWS - (sum / DRAWS) ** 2);
      $display("sigma %.3f deviation %.5f whole %0d draws %0d", sigmas[index], deviation, whole, DRAWS);
    end
    $finish;
  end

endmodule
