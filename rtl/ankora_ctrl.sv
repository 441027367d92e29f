// Ankora control logic

module ankora_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        mode,
    input  logic        ready,
    input  logic        phi2d,
    input  logic [14:0] comp,
    output logic [14:0] up,
    output logic [14:0] up_b,
    output logic [14:0] down,
    output logic [14:0] down_b,
    output logic [3:0]  dout,
    output logic [2:0]  br,
    output logic        rst,
    output logic        pd
);

    localparam int unsigned WakeAudio = 8;
    localparam int unsigned WakeEmg = 2;

    logic       arst_n;
    logic [1:0] release_sync;
    logic [1:0] mode_sync;
    logic       mode_latch;
    logic [3:0] wake_count;
    logic       wake_done;
    logic       running;
    logic [3:0] code;
    logic [3:0] pointer;
    logic [4:0] pointer_sum;
    logic [14:0] sel;

    // Asynchronous reset from EN low or bias not ready
    assign arst_n = en & ready;
    assign pd = ~en;

    // Release the reset through two flip-flops
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    // Synchronise MODE
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) mode_sync <= 2'b00;
        else mode_sync <= {mode_sync[0], mode};
    end

    // Load the mode latch and restart the wake count on a mode change
    assign wake_done = wake_count == (mode_latch ? 4'(WakeAudio) : 4'(WakeEmg));

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            mode_latch <= 1'b0;
            wake_count <= 4'd0;
        end else if (!release_sync[1] || mode_sync[1] != mode_latch) begin
            mode_latch <= mode_sync[1];
            wake_count <= 4'd0;
        end else if (!wake_done) begin
            wake_count <= wake_count + 4'd1;
        end
    end

    // Hold the integrators in reset until the wake count is done
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) running <= 1'b0;
        else running <= release_sync[1] && mode_sync[1] == mode_latch && wake_done;
    end

    assign rst = ~running;

    assign br = {3{mode_latch}};

    // Count the thermometer code, bubbles included
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 15; i++) code = code + 4'(comp[i]);
    end

    assign dout = rst ? 4'd8 : code;

    // Rotate the DWA pointer by the code, modulo 15
    assign pointer_sum = {1'b0, pointer} + {1'b0, code};

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) pointer <= 4'd0;
        else if (rst) pointer <= 4'd0;
        else pointer <= pointer_sum >= 5'd15 ? 4'(pointer_sum - 5'd15) : pointer_sum[3:0];
    end

    // Select code units starting at the pointer
    logic [4:0] offset [15];

    always_comb begin
        for (int i = 0; i < 15; i++) begin
            offset[i] = 5'(i) >= {1'b0, pointer} ? 5'(i) - {1'b0, pointer} : 5'(i) + 5'd15 - {1'b0, pointer};
            sel[i] = offset[i] < {1'b0, code};
        end
    end

    // Drive the DAC switches while phi2d is high
    assign up = phi2d ? sel : 15'd0;
    assign down = phi2d ? ~sel : 15'd0;
    assign up_b = ~up;
    assign down_b = ~down;

endmodule
