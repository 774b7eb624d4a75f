"""The client's 16-pixel column as Verilog: Skerro cells, or kit cells only.

`column_verilog(style)` writes blocks/column16/column16.v: per pixel a pulse
stretcher on the hit (`skr_stretch_x1`), the hit latch (`skr_hitlat_x1`), the
mask latch (`skr_mask_x1`), an 8-bit ripple counter of `skr_cntbit_x1` (count
on the masked stretched hit, reset, parallel load, shift chain SI -> SO through
all 128 bits) and a token pass (`skr_tokpass_x1`) in a priority chain; the 16
masked hits joined by one OR16 (`skr_dor16_<style>`) whose precharge clock
comes through `skr_pclkbuf_x4`.  The read-out control (token launch, grant
encoding, read-clear pulses, mask write decode, counter control registers) is
RTL that Yosys maps to kit cells, the same text in both columns.

`column_kit_verilog()` writes blocks/column16_kit/column16_kit.v: the same
column from kit cells only, the pixel logic written as RTL for Yosys to map:
hit latch and mask as kit latches and gates, each counter bit a toggle flop
with reset plus a shift flop behind a load mux (the kit's dfrbp_1 + mux2_1),
the OR16 a static OR tree, the token pass two gates, the stretcher a kit delay
gate ORed with the hit.  Both have the same ports, so one SDC and one timing
report serve both.
"""
from __future__ import annotations

PIXELS = 16
BITS = 8
STYLES = ("sfld", "df", "lck")     # the skr_dor16_* styles
DEFAULT_STYLE = "sfld"
KIT_DELAY_CELL = "sg13g2_dlygate4sd3_1"   # the kit stretcher's delay

PORTS = """module {name} (CLK, RST_N, PCLK, HIT, READ, CNT_RST, LD, SI, MASK_D, MASK_WR, MASK_ADDR,
    HITOR, VALID, ADDR, SO, TOK_OUT, MASK_Q, OVF);
    input CLK;              // read-out clock (control, counter shift stages)
    input RST_N;            // control reset
    input PCLK;             // precharge clock of the OR16
    input [{p1}:0] HIT;        // pixel hits
    input READ;             // launch the token: read out the hit pixels in order
    input CNT_RST;          // reset every counter
    input LD;               // 1: counters load their count into the shift stages; 0: shift
    input SI;               // shift chain in
    input MASK_D;           // mask bit to write ...
    input MASK_WR;          // ... into pixel MASK_ADDR
    input [3:0] MASK_ADDR;
    output HITOR;           // the OR16 of the masked hits
    output VALID;           // a pixel holds the token (registered)
    output [3:0] ADDR;      // its address (registered)
    output SO;              // shift chain out
    output TOK_OUT;         // the token leaving pixel 15: no hit pixel left
    output MASK_Q;          // read-back of pixel MASK_ADDR's mask bit (registered)
    output OVF;             // some counter's top bit is set (registered)
"""

CONTROL = """
    // ---- read-out control (RTL, mapped to kit cells by Yosys)
    reg tok_q, ld_q, cnt_rst_q, si_q, mask_d_q, valid_q, mask_q_q, ovf_q;
    reg [3:0] addr_q;
    reg [{p1}:0] mask_en_q, rd_q;
    integer k;
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            tok_q <= 1'b0; ld_q <= 1'b0; cnt_rst_q <= 1'b1; si_q <= 1'b0; mask_d_q <= 1'b0;
            valid_q <= 1'b0; addr_q <= 4'd0; mask_en_q <= {pix}'d0; rd_q <= {pix}'d0;
            mask_q_q <= 1'b0; ovf_q <= 1'b0;
        end else begin
            tok_q <= READ;
            ld_q <= LD;
            cnt_rst_q <= CNT_RST;
            si_q <= SI;
            mask_d_q <= MASK_D;
            mask_en_q <= MASK_WR ? ({pix}'d1 << MASK_ADDR) : {pix}'d0;
            mask_q_q <= mq[MASK_ADDR];
            ovf_q <= |msb;
            valid_q <= |gnt;
            addr_q <= 4'd0;
            for (k = 0; k < {pix}; k = k + 1)
                if (gnt[k]) addr_q <= k;
            // clear the granted pixel's hit latch one cycle after the grant, once
            rd_q <= gnt & ~rd_q;
        end
    assign VALID = valid_q;
    assign ADDR = addr_q;
    assign TOK_OUT = tok[{pix}];
    assign SO = so[{last}];
    assign MASK_Q = mask_q_q;
    assign OVF = ovf_q;
"""


def _head(name: str, lines: list[str]) -> list[str]:
    p1 = PIXELS - 1
    lines = lines + [PORTS.format(name=name, p1=p1), "",
                    f"    wire [{p1}:0] hs, hl, mq, mqn, mhit, cnt_t, gnt, msb;",
                    f"    wire [{PIXELS}:0] tok;",
                    f"    wire [{PIXELS * BITS - 1}:0] q, so;",
                    CONTROL.format(p1=p1, pix=PIXELS, last=PIXELS * BITS - 1),
                    "    assign tok[0] = tok_q;"]
    # every Skerro output is used (the layout's LVS needs each pin connected):
    # the counters' top bits feed OVF, the mask latches' Q the read-back MASK_Q
    lines += [f"    assign msb[{i}] = q[{i * BITS + BITS - 1}];" for i in range(PIXELS)]
    return lines


def column_verilog(style: str = DEFAULT_STYLE) -> tuple[str, dict]:
    """(Verilog text, instance -> Skerro cell) of the Skerro column."""
    if style not in STYLES:
        raise ValueError(f"OR16 style '{style}' (known: {', '.join(STYLES)})")
    inst: dict[str, str] = {}
    L = _head("column16", [
        "// column16: the client's 16-pixel column from Skerro cells (skerro.flow.column).",
        "// Generated by column_verilog(); do not edit: `skerro block column16 --verilog-only`",
        f"// regenerates it and a test checks it is current.  OR16 style: skr_dor16_{style}.",
    ])
    body = ["", "    // ---- pixels: Skerro cells"]

    def add(cell, name, conns):
        inst[name] = cell
        body.append(f"    {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conns)});")
    for i in range(PIXELS):
        add("skr_stretch_x1", f"px{i}_stretch", [("A", f"HIT[{i}]"), ("X", f"hs[{i}]")])
        add("skr_hitlat_x1", f"px{i}_hitlat", [("HIT", f"hs[{i}]"), ("RD", f"rd_q[{i}]"), ("Q", f"hl[{i}]")])
        add("skr_mask_x1", f"px{i}_mask", [("D", "mask_d_q"), ("EN", f"mask_en_q[{i}]"),
                                           ("Q", f"mq[{i}]"), ("QN", f"mqn[{i}]")])
        # a masked pixel (mask bit 1) neither counts, requests the token nor drives the OR
        body.append(f"    assign mhit[{i}] = hl[{i}] & mqn[{i}];")
        body.append(f"    assign cnt_t[{i}] = hs[{i}] & mqn[{i}];")
        for b in range(BITS):
            n = i * BITS + b
            t = f"cnt_t[{i}]" if b == 0 else f"q[{n - 1}]"
            si = "si_q" if n == 0 else f"so[{n - 1}]"
            add("skr_cntbit_x1", f"px{i}_bit{b}", [("T", t), ("RST", "cnt_rst_q"), ("LD", "ld_q"), ("SI", si),
                                                 ("SCK", "CLK"), ("Q", f"q[{n}]"), ("SO", f"so[{n}]")])
        add("skr_tokpass_x1", f"px{i}_tok", [("TI", f"tok[{i}]"), ("REQ", f"mhit[{i}]"),
                                             ("TO", f"tok[{i + 1}]"), ("GNT", f"gnt[{i}]")])
    body += ["", "    // ---- the hit OR: OR16 domino, its precharge clock through the Skerro buffer",
             "    wire pclk_b;"]
    add("skr_pclkbuf_x4", "hitor_pclkbuf", [("A", "PCLK"), ("X", "pclk_b")])
    add(f"skr_dor16_{style}", "hitor_or16", [(f"A{i}", f"mhit[{i}]") for i in range(PIXELS)]
        + [("CLK", "pclk_b"), ("X", "HITOR")])
    text = "\n".join(L + body + ["endmodule", ""])
    return text, inst


def column_kit_verilog() -> tuple[str, dict]:
    """(Verilog text, instance -> kit cell instantiated by name) of the kit column."""
    inst: dict[str, str] = {}
    L = _head("column16_kit", [
        "// column16_kit: the same column from kit cells only (skerro.flow.column), for the",
        "// side-by-side comparison with column16.  Generated by column_kit_verilog(); do not edit.",
        "// Pixel logic is RTL mapped by Yosys to kit cells; the stretcher's delay is a kit delay gate.",
    ])
    p1 = PIXELS - 1
    body = ["", "    // ---- pixels: kit cells",
            f"    reg [{p1}:0] hl_r, mq_r;",
            f"    reg [{PIXELS * BITS - 1}:0] q_r, so_r;",
            f"    wire [{p1}:0] hs_d;"]
    for i in range(PIXELS):
        name = f"px{i}_dly"
        inst[name] = KIT_DELAY_CELL
        body.append(f"    {KIT_DELAY_CELL} {name} (.A(HIT[{i}]), .X(hs_d[{i}]));")
    body += [
        "    assign hs = HIT | hs_d;                    // stretched: falls a delay gate late",
        "    // hit latch: open while HIT or RD, D = HIT (HIT wins)",
        "    always @*",
        f"        for (k = 0; k < {PIXELS}; k = k + 1)",
        "            if (hs[k] | rd_q[k]) hl_r[k] = hs[k];",
        "    assign hl = hl_r;",
        "    // mask latch",
        "    always @*",
        f"        for (k = 0; k < {PIXELS}; k = k + 1)",
        "            if (mask_en_q[k]) mq_r[k] = mask_d_q;",
        "    assign mq = mq_r;",
        "    assign mqn = ~mq_r;",
        "    assign mhit = hl & mqn;",
        "    assign cnt_t = hs & mqn;",
        "    // token pass",
        f"    assign gnt = tok[{p1}:0] & mhit;",
        f"    assign tok[{PIXELS}:1] = tok[{p1}:0] & ~mhit;",
        "    // counter bits: toggle flop with reset, shift flop behind the load mux",
        "    assign q = q_r;",
        "    assign so = so_r;",
    ]
    for i in range(PIXELS):
        for b in range(BITS):
            n = i * BITS + b
            t = f"cnt_t[{i}]" if b == 0 else f"q_r[{n - 1}]"
            si = "si_q" if n == 0 else f"so_r[{n - 1}]"
            body += [f"    always @(posedge {t} or posedge cnt_rst_q) if (cnt_rst_q) q_r[{n}] <= 1'b0; "
                     f"else q_r[{n}] <= ~q_r[{n}];",
                     f"    always @(posedge CLK) so_r[{n}] <= ld_q ? q_r[{n}] : {si};"]
    body += ["", "    // ---- the hit OR: a static OR tree", "    assign HITOR = |mhit;"]
    # PCLK drives nothing in the kit column (no precharge): keep the port
    text = "\n".join(L + body + ["endmodule", ""])
    return text, inst
