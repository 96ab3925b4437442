`timescale 1ps/1ps
// The d_cosim wrapper driven as ngspice drives it: the FCW step, the wdclk input and the cycle log.
module tb_cosim;

  `include "tb_common.svh"

  logic [0:13] inputs = '0;
  logic [0:4]  b_lines;
  logic [0:11] f_lines;
  int          step_cycle;

  kayra_cosim wrapper (.inputs(inputs), .b_lines(b_lines), .f_lines(f_lines));

  initial begin
    if (!$value$plusargs("step_cycle=%d", step_cycle))
      step_cycle = 20;
    inputs[1] = 1'b1;
    #1 inputs[1] = 1'b0;
    #3000 inputs[1] = 1'b1;
    for (int k = 1; k <= step_cycle + 2; k++) begin
      #1000 inputs[0] = 1'b1;
      #200;
      check($sformatf("FCW register after edge %0d", k), wrapper.logic_core.registers.fcw,
            k >= step_cycle ? 9'd260 : 9'd256);
      #1800 inputs[0] = 1'b0;
      inputs[13] = ~inputs[13];
      #1000;
    end
    check("state in RUN", wrapper.logic_core.loop.state, 6);
    finish_test("tb_cosim");
  end

endmodule
