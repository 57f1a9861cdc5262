int passed = 0;
int failed = 0;
int known_misses = 0;

function automatic void check(string name, logic condition);
  if (condition === 1'b1) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s", name);
  end
endfunction

function automatic void check_equal(string name, longint actual, longint expected);
  if (actual == expected) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s: got %0d, expected %0d", name, actual, expected);
  end
endfunction

// a case that fails today stays listed and does not fail the run
function automatic void check_known_miss(string name, logic condition);
  if (condition === 1'b1) begin
    passed++;
    $display("known miss now passes: %s", name);
  end else begin
    known_misses++;
    $display("KNOWN MISS %s", name);
  end
endfunction

task automatic finish_test();
  if (known_misses != 0) $display("%0d known miss(es)", known_misses);
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0) $fatal(1, "%0d check(s) failed", failed);
  $finish(0);
endtask
