// tally-bus cell wrappers for bus_arbiter: tb_ebuf_* / tb_einv_1 drivers with an
// active-high enable, tb_buskeep_1 keepers, and a select tree that places every
// first-release tb_ mux at least once (bit-by-bit choice below; the kit-only
// variant cells_kit.v builds the same functions from sg13g2 cells).
module bus_drv #(parameter SRC = 0, parameter BIT = 0) (input wire a, input wire en, output wire z);
    generate
        if (SRC == 0 && BIT == 15) begin : inv
            // inverting driver: the data is inverted first, so the bus value is a
            wire a_n = ~a;
            tb_einv_1 c (.A(a_n), .EN(en), .Z(z));
        end else if (SRC == 7) begin : x16
            tb_ebuf_16 c (.A(a), .EN(en), .Z(z));
        end else if (SRC == 6) begin : x8
            tb_ebuf_8 c (.A(a), .EN(en), .Z(z));
        end else if (SRC >= 4) begin : x4
            tb_ebuf_4 c (.A(a), .EN(en), .Z(z));
        end else if (SRC >= 1) begin : x2
            tb_ebuf_2 c (.A(a), .EN(en), .Z(z));
        end else begin : x1
            tb_ebuf_1 c (.A(a), .EN(en), .Z(z));
        end
    endgenerate
endmodule

module bus_keep (inout wire z);
    tb_buskeep_1 c (.Z(z));
endmodule

// 8:1 snoop mux, y = d[s].
module sel8 #(parameter BIT = 0) (input wire [7:0] d, input wire [2:0] s, output wire y);
    generate
        if (BIT >= 2 && BIT <= 5) begin : inv
            // inverting 4:1 halves, an inverting 2:1 restores the polarity
            wire lo_n, hi_n;
            tb_mux4i_1 l (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]), .S0(s[0]), .S1(s[1]), .Y(lo_n));
            tb_mux4i_1 h (.A0(d[4]), .A1(d[5]), .A2(d[6]), .A3(d[7]), .S0(s[0]), .S1(s[1]), .Y(hi_n));
            if (BIT == 2) begin : d1
                tb_mux2i_1 o (.A0(lo_n), .A1(hi_n), .S(s[2]), .Y(y));
            end else if (BIT == 3) begin : d2
                tb_mux2i_2 o (.A0(lo_n), .A1(hi_n), .S(s[2]), .Y(y));
            end else if (BIT == 4) begin : d4
                tb_mux2i_4 o (.A0(lo_n), .A1(hi_n), .S(s[2]), .Y(y));
            end else begin : tg
                // transmission-gate inverting 2:1
                tb_tmux2_1 o (.A0(lo_n), .A1(hi_n), .S(s[2]), .Y(y));
            end
        end else if (BIT == 1) begin : big
            wire lo, hi;
            tb_mux4_4 l (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]), .S0(s[0]), .S1(s[1]), .X(lo));
            tb_mux4_4 h (.A0(d[4]), .A1(d[5]), .A2(d[6]), .A3(d[7]), .S0(s[0]), .S1(s[1]), .X(hi));
            tb_mux2_8 o (.A0(lo), .A1(hi), .S(s[2]), .X(y));
        end else begin : std
            wire lo, hi;
            tb_mux4_2 l (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]), .S0(s[0]), .S1(s[1]), .X(lo));
            tb_mux4_2 h (.A0(d[4]), .A1(d[5]), .A2(d[6]), .A3(d[7]), .S0(s[0]), .S1(s[1]), .X(hi));
            tb_mux2_4 o (.A0(lo), .A1(hi), .S(s[2]), .X(y));
        end
    endgenerate
endmodule

// 3:1 output mux: m = 00 -> d0 (bus), 01 -> d1 (snoop), 1x -> d2 (hold).
module sel3 #(parameter BIT = 0) (input wire d0, input wire d1, input wire d2,
                                  input wire [1:0] m, output wire y);
    generate
        if (BIT < 8) begin : x1
            tb_mux3_1 c (.A0(d0), .A1(d1), .A2(d2), .S0(m[0]), .S1(m[1]), .X(y));
        end else begin : x2
            tb_mux3_2 c (.A0(d0), .A1(d1), .A2(d2), .S0(m[0]), .S1(m[1]), .X(y));
        end
    endgenerate
endmodule
