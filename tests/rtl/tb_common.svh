// CHECKS
int failures = 0;

task automatic check(input string what, input longint got, input longint expected);
  if (got !== expected) begin
    failures++;
    $display("FAIL %s: got %0d, expected %0d", what, got, expected);
  end
endtask

task automatic finish_test(input string name);
  if (failures == 0)
    $display("PASS %s", name);
  else
    $display("FAIL %s: %0d failures", name, failures);
  $finish;
endtask

// READ-OUT WORDS
// Sampler bits s[4:0] of the bubble-free word for each fraction F.
function automatic logic [4:0] samples_for(input int F);
  case (F)
    0: return 5'b10100;
    1: return 5'b10110;
    2: return 5'b10010;
    3: return 5'b11010;
    4: return 5'b01010;
    5: return 5'b01011;
    6: return 5'b01001;
    7: return 5'b01101;
    8: return 5'b00101;
    default: return 5'b10101;
  endcase
endfunction

localparam int TB_M0 = 2;   // the logic's default M0, three retimer flops

// Word o[10:0] seen at CKR for count c_ref at the reference edge, fraction F and retimer delay m.
function automatic logic [10:0] word_for(input int c_ref, input int F, input int m);
  int         count;
  logic [3:0] r;
  logic       q;
  count = (c_ref + m) & 31;
  q = count[0];
  r = 4'((count + 1) >> 1);
  return {r, 1'(c_ref & 1), samples_for(F), q};
endfunction

// RING STAND-IN
// Period-linear ring, T = t0 + a_band band + a_fine fine in ps, against a 4000 ps reference.
real ring_t0 = 150.0;
real ring_a_band = 8.0;
real ring_a_fine = 0.0533;

function automatic real ring_advance(input int band, input int fine);
  return 4000.0 / (ring_t0 + ring_a_band * band + ring_a_fine * fine);
endfunction

// Word for a ring phase in UI at the reference edge, with the nominal retimer decision.
function automatic logic [10:0] word_at(input real phase);
  longint whole;
  int     tenth;
  whole = longint'($floor(phase));
  tenth = int'($floor((phase - whole) * 10.0));
  if (tenth > 9)
    tenth = 9;
  return word_for(int'(whole % 32), tenth, tenth < 5 ? TB_M0 : TB_M0 + 1);
endfunction

// DUT PORTS
`define KAYRA_PORTS \
  .ckr(ckr), .rst_n(rst_n), .o(o), .wdclk(wdclk), .write_toggle(write_toggle), \
  .write_address(write_address), .write_data(write_data), .read_address(read_address), \
  .read_data(read_data), .b(b), .f(f), .lock(lock), .loss_of_lock(loss_of_lock), \
  .cal_fail(cal_fail), .fcw_error(fcw_error)
