// ----------------------------------------------------------------------------
// bench_checks.svh   PASS and FAIL lines of the logic testbenches
// ----------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    // the codes set in a 32-bit mask, as a comma list
    function automatic string code_list(input logic [31:0] allowed);
        automatic string text = "";
        for (int band = 0; band < 32; band++) begin
            if (!allowed[band]) continue;
            if (text.len() == 0) text = $sformatf("%0d", band);
            else                 text = $sformatf("%s,%0d", text, band);
        end
        return text;
    endfunction
