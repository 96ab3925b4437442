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
