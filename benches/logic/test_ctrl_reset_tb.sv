`timescale 1ns / 1ps

module test_ctrl_reset_tb;

    localparam int HALF = 50;           // ns, half period of SEL at 10 MHz

    logic TE;
    logic SEL;
    logic [7:0] en_rtl;
    logic [7:0] en_gates;

    test_ctrl rtl (.TE(TE), .SEL(SEL), .EN(en_rtl));
    test_ctrl_gates gates (.TE(TE), .SEL(SEL), .EN(en_gates));

    // CHECKS
    int checks;
    int unknown_outputs;

    task automatic count_unknown(string view, logic [7:0] en, string where);
        int bits = 0;
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(en[i])) bits++;
        end
        checks++;
        unknown_outputs += bits;
        if (bits > 0) $display("unknown output at %0t, %s, %s: TE %b, EN %b", $time, where, view, TE, en);
    endtask

    task automatic check(string where);
        count_unknown("rtl", en_rtl, where);
        count_unknown("gates", en_gates, where);
    endtask

    task automatic sel_pulses(int edges, string where);
        repeat (edges) begin
            #HALF SEL = 1'b1;
            #HALF SEL = 1'b0;
            check(where);
        end
    endtask

    // STIMULUS
    // The inputs start unknown, as before the tester drives them.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100 TE = 1'b0;
        SEL = 1'b0;

        // TE low with SEL idle, so the reset alone must clear every flop
        #2000 check("TE low, SEL idle");
        #HALF TE = 1'b1;
        #HALF check("TE raised after an idle reset");
        sel_pulses(8, "counting");

        // TE low with SEL toggling
        #HALF TE = 1'b0;
        #HALF check("TE low");
        sel_pulses(8, "SEL toggling, TE low");
        #HALF TE = 1'b1;
        #HALF check("TE raised after a toggled reset");
        sel_pulses(8, "counting");

        // SUMMARY
        $display("%0d views checked, 8 outputs each", checks);
        if (checks == 0) $fatal(1, "no checks ran");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
