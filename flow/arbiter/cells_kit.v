// Kit-only cell wrappers for bus_arbiter (the comparison variant): sg13g2_ebufn_*
// / sg13g2_einvn_* drivers with an inverted enable, sg13g2_sighold keepers,
// sg13g2_mux4_1 / sg13g2_mux2_1 select trees.
module bus_drv #(parameter SRC = 0, parameter BIT = 0) (input wire a, input wire en, output wire z);
    wire en_n = ~en;
    generate
        if (SRC == 0 && BIT == 15) begin : inv
            // same inverted-data driver as the tb_ variant (tb_einv_1)
            wire a_n = ~a;
            sg13g2_einvn_2 c (.A(a_n), .TE_B(en_n), .Z(z));
        end else if (SRC >= 6) begin : x8
            sg13g2_ebufn_8 c (.A(a), .TE_B(en_n), .Z(z));
        end else if (SRC >= 4) begin : x4
            sg13g2_ebufn_4 c (.A(a), .TE_B(en_n), .Z(z));
        end else begin : x2
            sg13g2_ebufn_2 c (.A(a), .TE_B(en_n), .Z(z));
        end
    endgenerate
endmodule

module bus_keep (inout wire z);
    sg13g2_sighold c (.SH(z));
endmodule

module sel8 #(parameter BIT = 0) (input wire [7:0] d, input wire [2:0] s, output wire y);
    wire lo, hi;
    sg13g2_mux4_1 l (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]), .S0(s[0]), .S1(s[1]), .X(lo));
    sg13g2_mux4_1 h (.A0(d[4]), .A1(d[5]), .A2(d[6]), .A3(d[7]), .S0(s[0]), .S1(s[1]), .X(hi));
    sg13g2_mux2_1 o (.A0(lo), .A1(hi), .S(s[2]), .X(y));
endmodule

module sel3 #(parameter BIT = 0) (input wire d0, input wire d1, input wire d2,
                                  input wire [1:0] m, output wire y);
    sg13g2_mux4_1 c (.A0(d0), .A1(d1), .A2(d2), .A3(d2), .S0(m[0]), .S1(m[1]), .X(y));
endmodule
