// ----------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of fennel_trimreg after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       clk;
    logic       rst_n;
    logic       ld;
    logic [4:0] trim;
    logic [4:0] code;

    int unknowns = 0;
    int checks   = 0;

    fennel_trimreg dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .LD    (ld),
        .TRIM  (trim),
        .CODE  (code)
    );

    // Unknown bits of CODE, counted after reset only
    task automatic check(input string step);
        int count;
        count = 0;
        for (int i = 0; i < 5; i++) begin
            if (code[i] !== 1'b0 && code[i] !== 1'b1) begin
                count++;
            end
        end
        unknowns += count;
        checks++;
        $display("%-36s CODE = %b  unknown bits %0d", step, code, count);
    endtask

    task automatic clock_edges(input int count);
        repeat (count) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end
    endtask

    initial begin
        // Every input unknown, then floating, then mixed with clock edges
        clk = 1'bx; rst_n = 1'bx; ld = 1'bx; trim = 5'bx;
        #50;
        clk = 1'bz; rst_n = 1'bz; ld = 1'bz; trim = 5'bz;
        #50;
        clk = 1'b0; rst_n = 1'bx; ld = 1'bz; trim = 5'bx;
        clock_edges(2);
        rst_n = 1'bz; ld = 1'bx; trim = 5'bz;
        clock_edges(2);
        rst_n = 1'b1; ld = 1'bx; trim = 5'bx;
        clock_edges(2);
        clk = 1'bx;
        #50;

        // Reset asserted while the other inputs are still unknown
        rst_n = 1'b0;
        #10;
        check("reset, inputs unknown");
        clk = 1'bz; ld = 1'bz; trim = 5'bz;
        #10;
        clk = 1'b1;
        #10;
        check("reset, clock edge from z");

        // Inputs settle, then reset is released
        clk = 1'b0; ld = 1'b0; trim = 5'd0;
        #20;
        check("reset, inputs settled");
        rst_n = 1'b1;
        #20;
        check("reset released");
        clock_edges(4);
        check("four clocks, LD low");

        ld = 1'b1; trim = 5'd9;
        clock_edges(1);
        ld = 1'b0;
        #20;
        check("one load");

        $display("reset_checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
