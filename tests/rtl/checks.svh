// Pass and fail counting shared by the RTL unit testbenches.
int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string what);
  if (condition) passed++;
  else begin
    failed++;
    $display("FAIL %s", what);
  end
endtask
