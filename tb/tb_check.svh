// tb_check.svh: what the project's RTL benches share, included inside each bench module after the bench
// declares its own random state `rng` (a fixed seed of its own). Each failed case is one line on stderr;
// the bench prints "failures = N" from nfail at its end.
localparam int STDERR = 32'h8000_0002;

int nfail = 0;
int ncase = 0;

task automatic check(input bit ok, input string name, input string msg);
  ncase++;
  if (!ok) begin
    nfail++;
    $fdisplay(STDERR, "FAIL %s: %s", name, msg);
  end
endtask

task automatic note(input string msg);
  $fdisplay(STDERR, "info: %s", msg);
endtask

// xorshift32 on the bench's rng
function automatic int unsigned rnd();
  rng ^= rng << 13;
  rng ^= rng >> 17;
  rng ^= rng << 5;
  return rng;
endfunction
