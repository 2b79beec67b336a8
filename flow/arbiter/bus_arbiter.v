// 8-source shared-bus arbiter: round-robin grant, a 16-bit shared bus driven
// through tri-state cells, one keeper per bus bit, and a select tree that reads
// the bus and the sources. Cell choices live in the wrapper modules of
// cells_tb.v (tally-bus cells) or cells_kit.v (kit cells only); this file is
// shared by both variants.
module bus_arbiter #(
    parameter N = 8,
    parameter W = 16
) (
    input  wire           clk,
    input  wire           rst_n,
    input  wire [N-1:0]   req,
    input  wire [N*W-1:0] src,      // source i drives src[i*W +: W]
    input  wire [2:0]     rd_src,   // snoop select: read a source directly
    input  wire [1:0]     mode,     // 00: bus, 01: snoop, 1x: hold
    output wire [N-1:0]   gnt,
    output wire [W-1:0]   dout
);
    // ---------------- round-robin arbiter (kit registers) ----------------
    reg [N-1:0] gnt_q;
    reg [2:0]   last_q;             // index of the last winner
    reg [N-1:0] gnt_d;
    reg [2:0]   win;
    reg         found;
    integer k;
    always @* begin
        gnt_d = {N{1'b0}};
        win   = last_q;
        found = 1'b0;
        for (k = 1; k <= N; k = k + 1) begin
            if (!found && req[(last_q + k) % N]) begin
                found = 1'b1;
                win   = (last_q + k) % N;
            end
        end
        if (found) gnt_d[win] = 1'b1;
    end
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gnt_q  <= {N{1'b0}};
            last_q <= N - 1;
        end else begin
            gnt_q  <= gnt_d;
            last_q <= win;
        end
    end
    assign gnt = gnt_q;

    // ---------------- shared tri-state bus ----------------
    wire [W-1:0] bus;
    genvar i, b;
    generate
        for (i = 0; i < N; i = i + 1) begin : drv
            for (b = 0; b < W; b = b + 1) begin : bit_
                bus_drv #(.SRC(i), .BIT(b)) u (
                    .a(src[i*W + b]), .en(gnt_q[i]), .z(bus[b]));
            end
        end
        for (b = 0; b < W; b = b + 1) begin : keep
            bus_keep u (.z(bus[b]));
        end
    endgenerate

    // ---------------- select tree: bus, snooped source, or hold ----------------
    reg  [W-1:0] dout_q;
    wire [W-1:0] dout_d;
    generate
        for (b = 0; b < W; b = b + 1) begin : sel
            wire [N-1:0] col;
            for (i = 0; i < N; i = i + 1) begin : c
                assign col[i] = src[i*W + b];
            end
            wire snoop;
            sel8 #(.BIT(b)) u8 (.d(col), .s(rd_src), .y(snoop));
            sel3 #(.BIT(b)) u3 (.d0(bus[b]), .d1(snoop), .d2(dout_q[b]),
                                .m(mode), .y(dout_d[b]));
        end
    endgenerate
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout_q <= {W{1'b0}};
        else        dout_q <= dout_d;
    end
    assign dout = dout_q;
endmodule
