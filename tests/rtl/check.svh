int checks = 0;
int errors = 0;

function automatic void check(bit ok, string what);
  checks++;
  if (!ok) begin
    errors++;
    $display("FAIL at %0t ps: %s", $time, what);
  end
endfunction
