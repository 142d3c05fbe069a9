// Power bench: activity window of lq_logic
`timescale 1ps / 1ps

// A second root beside lq_logic: it writes every net of lq_logic, and every cell's pins when
// lq_logic is the synthesised netlist, from +power_from_ps to the end of the run, so the activity
// covers tracking in lock and none of the acquisition.
module lq_power_dump;
  string path;
  int from_ps;

  initial begin
    if (!$value$plusargs("power_vcd=%s", path) || !$value$plusargs("power_from_ps=%d", from_ps))
      $fatal(1, "lq_power_dump: +power_vcd and +power_from_ps are needed");
    #(from_ps);
    $dumpfile(path);
    $dumpvars(0, lq_logic);
  end
endmodule
