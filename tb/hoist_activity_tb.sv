// Switching activity of the routed logic over one conversion or an idle window.
`timescale 1ns / 1ps

module hoist_activity_tb;

    localparam real PERIOD = 50.0;          // 20 MHz bench clock
    localparam int  IDLE_CYCLES = 2000;
    localparam int  SETTLE_CYCLES = 20;
    localparam int  CMP_LOW_AFTER = 8;      // precharge lifts SENSE above MID

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic        cmp = 1'b0;                // the comparator holds CMP low while EN is low
    logic        pre_n;
    logic        en;
    logic [19:0] count;
    logic        valid;
    logic        busy;
    logic        overflow;
    logic        error;

    int          cycles;
    string       window;
    string       vcd;
    realtime     start_ns;
    realtime     release_ns;
    int          failures = 0;

    hoist_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .req      (req),
        .cmp      (cmp),
        .pre_n    (pre_n),
        .en       (en),
        .count    (count),
        .valid    (valid),
        .busy     (busy),
        .overflow (overflow),
        .error    (error)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        $display("activity_tb: %s", what);
        failures++;
    endtask

    // RESET AND SETTLE
    // Reset holds the gate open, so the dump starts only once the logic has
    // settled with the gate closed.
    initial begin
        if (!$value$plusargs("window=%s", window)) window = "";
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "";
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
        if (vcd == "" || !(window == "conversion" || window == "idle")) begin
            $display("activity_tb: usage +window=conversion|idle +vcd=FILE [+cycles=N]");
            $fatal(1);
        end
        if (window == "conversion" && cycles < 4) begin
            $display("activity_tb: +cycles=N must give the comparator delay in clock periods");
            $fatal(1);
        end

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (SETTLE_CYCLES) @(negedge clk);
        if (busy !== 1'b0 || pre_n !== 1'b1 || en !== 1'b0)
            fail("outputs not idle after reset");

        // WINDOW
        // The request lands a quarter period after a rising clock edge.
        @(posedge clk);
        #(PERIOD / 4);
        start_ns = $realtime;
        $dumpfile(vcd);
        $dumpvars(2, dut);

        if (window == "conversion") begin
            // After an idle gap SENSE has leaked below MID, so CMP is high
            // from enable until precharge lifts SENSE.
            req = 1'b1;
            @(posedge en);
            cmp = 1'b1;
            repeat (CMP_LOW_AFTER) @(posedge clk);
            cmp = 1'b0;
            req = 1'b0;
            @(posedge pre_n);
            release_ns = $realtime;
            repeat (cycles) @(posedge clk);
            #(PERIOD / 4);
            cmp = 1'b1;
            @(negedge en);
            cmp = 1'b0;
            wait (busy === 1'b0);
            @(posedge clk);
            #(PERIOD / 4);
            if (valid !== 1'b1) fail("valid not set");
            if (error !== 1'b0) fail("error set");
            if (overflow !== 1'b0) fail("overflow set");
            if (count < cycles || count > cycles + 4)
                fail($sformatf("count %0d for %0d cycles", count, cycles));
            $display("count = %0d", count);
            $display("release_ns = %.3f", release_ns - start_ns);
        end else begin
            repeat (IDLE_CYCLES) @(posedge clk);
            #(PERIOD / 4);
            if (busy !== 1'b0 || valid !== 1'b0) fail("logic left idle");
        end

        // The last timestamp closes the window that OpenSTA divides by.
        $dumpflush;
        $display("window_ns = %.3f", $realtime - start_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
