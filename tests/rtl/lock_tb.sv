// ----------------------------------------------------------------------------
// lock_tb.sv    Lock detector thresholds testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_tb;

    import ocotap_common::*;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic                  clk125 = 1'b0;
    logic                  running = 1'b0;
    logic [1:0]            early = 2'b00;
    logic                  active = 1'b0;
    logic [6:0]            fine_code = 7'd64;
    logic [COUNT_BITS-1:0] edge_count = '0;
    logic [3:0]            lock_window = 4'd9;
    logic                  clear = 1'b0;
    logic                  acquire = 1'b0;
    logic                  exit = 1'b0;
    logic                  fail = 1'b0;
    logic                  lock, loss_of_lock, count_miss;

    always #4 clk125 = ~clk125;

    ocotap_lock_detector dut (
        .clk125       (clk125),
        .running      (running),
        .early        (early),
        .active       (active),
        .fine_code    (fine_code),
        .edge_count   (edge_count),
        .lock_window  (lock_window),
        .clear        (clear),
        .acquire      (acquire),
        .exit         (exit),
        .fail         (fail),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .count_miss   (count_miss)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // The divided edges arrive two a cycle, as in lock, and reach the
    // detector three cycles late, as from the synchroniser.
    int cycle = 0;
    int extra = 0;
    int misses = 0;
    logic [COUNT_BITS-1:0] edges_delayed [3];

    always @(posedge clk125) begin
        edges_delayed[0] <= edges_delayed[0] + COUNT_BITS'(2 + extra);
        edges_delayed[1] <= edges_delayed[0];
        edges_delayed[2] <= edges_delayed[1];
        edge_count       <= edges_delayed[2];
        if (count_miss) misses++;
        cycle++;
    end

    // One window of 2^lock_window samples with EARLY of them early, taken
    // as pairs from the start of the window.
    task automatic window(input int early_samples, input int more_edges = 0,
                          input int code = 64, input int log = -1);
        int samples;
        samples = 1 << (log < 0 ? lock_window : log);
        for (int pair = 0; pair < samples / 2; pair++) begin
            @(negedge clk125);
            active    = 1'b1;
            fine_code = 7'(code);
            extra     = pair == samples / 4 ? more_edges : 0;
            if (2 * pair + 1 < early_samples)  early = 2'b11;
            else if (2 * pair < early_samples) early = 2'b01;
            else                               early = 2'b00;
        end
    endtask

    task automatic restart(input int log);
        @(negedge clk125);
        running = 1'b0;
        active  = 1'b0;
        lock_window = 4'(log);
        for (int stage = 0; stage < 3; stage++)
            edges_delayed[stage] = '0;
        #1 running = 1'b1;
    endtask

    task automatic settle();
        repeat (6) begin
            @(negedge clk125);
            active = 1'b1;
            early  = 2'b01;
            extra  = 0;
        end
    endtask

    task automatic pulse_acquire();
        @(negedge clk125);
        acquire = 1'b1;
        @(negedge clk125);
        acquire = 1'b0;
    endtask

    task automatic pulse_exit();
        @(negedge clk125);
        exit = 1'b1;
        @(negedge clk125);
        exit = 1'b0;
    endtask

    // Two good windows, so lock rises at the start of the next, which the
    // caller sends at once to keep the windows aligned.
    task automatic lock_up(input int log);
        restart(log);
        window(1 << (log - 1));
        window(1 << (log - 1));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int start;
    int lock_at;
    int logs       [] = '{6, 9, 12};
    int balances   [] = '{223, 224, 288, 289};
    int codes      [] = '{3, 4, 123, 124};
    int edges      [] = '{-2, -1, 1, 2};
    int lopsides   [] = '{127, 128, 384, 385};
    int rail_stays [] = '{255, 256};

    always @(posedge lock)
        lock_at = cycle;

    task automatic standby_exit(input int log);
        lock_up(9);
        lock_window = 4'(log);
        clear = 1'b1;
        settle();
        $display("flags in standby = %0d", {lock, loss_of_lock});
        active = 1'b0;
        clear  = 1'b0;
        pulse_exit();
        start = cycle;
    endtask

    initial begin
        for (int stage = 0; stage < 3; stage++)
            edges_delayed[stage] = '0;

        // time to lock at each window length
        foreach (logs[index]) begin
            restart(logs[index]);
            @(negedge clk125);
            start = cycle;
            window(1 << (logs[index] - 1));
            window(1 << (logs[index] - 1));
            settle();
            $display("lock cycles at window %0d = %0d", logs[index], lock ? lock_at - start : -1);
        end

        // balance limits of W / 8 on both sides, at W = 512
        foreach (balances[index]) begin
            restart(9);
            window(balances[index]);
            window(256);
            settle();
            $display("lock after %0d early = %0d", balances[index], lock);
        end

        // fine code limits
        foreach (codes[index]) begin
            restart(9);
            window(256, 0, codes[index]);
            window(256, 0, codes[index]);
            settle();
            $display("lock at fine %0d = %0d", codes[index], lock);
        end

        // edge count limits
        foreach (edges[index]) begin
            lock_up(9);
            misses = 0;
            window(256, edges[index]);
            settle();
            $display("loss of lock at %0d edges %s = %0d", edges[index] < 0 ? -edges[index] :
                     edges[index], edges[index] < 0 ? "less" : "more", loss_of_lock);
            $display("count misses at %0d edges %s = %0d", edges[index] < 0 ? -edges[index] :
                     edges[index], edges[index] < 0 ? "less" : "more", misses);
        end

        // lopsided limits after a lock, late and early
        foreach (lopsides[index]) begin
            lock_up(9);
            window(lopsides[index]);
            settle();
            $display("loss of lock after %0d early = %0d", lopsides[index], loss_of_lock);
            $display("lock kept after %0d early = %0d", lopsides[index], lock);
        end

        // lopsided before the first lock, and after a new acquisition
        restart(9);
        window(400);
        settle();
        $display("loss of lock while acquiring = %0d", loss_of_lock);
        lock_up(9);
        active = 1'b0;
        repeat (6) @(negedge clk125);
        pulse_acquire();
        window(400);
        settle();
        $display("loss of lock after an acquire = %0d", loss_of_lock);

        // fine code at a rail
        foreach (rail_stays[index]) begin
            restart(9);
            repeat (rail_stays[index]) begin
                @(negedge clk125);
                active    = 1'b1;
                early     = 2'b01;
                fine_code = 7'd127;
            end
            @(negedge clk125);
            fine_code = 7'd64;
            settle();
            $display("loss of lock after %0d cycles at the rail = %0d", rail_stays[index],
                     loss_of_lock);
        end

        // lopsided windows inside the exit mask, short windows until the relock
        standby_exit(9);
        repeat (3) window(0, 0, 64, 6);
        window(32, 0, 64, 6);
        window(32, 0, 64, 6);
        settle();
        $display("loss of lock inside the exit mask = %0d", loss_of_lock);
        $display("relock cycles after lopsided windows = %0d", lock_at - start);

        // the lock window returns after the relock
        standby_exit(9);
        window(32, 0, 64, 6);
        window(32, 0, 64, 6);
        window(256);
        $display("relock cycles after the exit = %0d", lock_at - start);
        $display("window after the relock = %0d", dut.window_log);

        // two short windows, lock held to the end of the mask
        standby_exit(6);
        window(32, 0, 64, 6);
        window(32, 0, 64, 6);
        repeat (100) settle();
        $display("relock cycles at window 6 = %0d", lock_at - start);

        // fail
        fail = 1'b1;
        settle();
        $display("flags in fail = %0d", {lock, loss_of_lock});

        $display("PASS");
        $finish;
    end

endmodule
