// Control logic against the plant
`timescale 1ps/1ps
module tb_logic;
  logic ref_clk = 0, fb_clk = 0, rst_n = 1, late = 0, vc_hi = 0, vc_lo = 0, we = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  wire [7:0] rdata;
  wire [2:0] band, gain;
  wire [1:0] nsel, win;
  wire lock, pump_en, preset, p25, p75, dcc_en, fast, ring_rst;

  sahel_ctrl dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we),
    .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo), .rdata(rdata), .lock(lock), .band(band),
    .gain(gain), .nsel(nsel), .pump_en(pump_en), .preset(preset), .p25(p25), .p75(p75),
    .dcc_en(dcc_en), .fast(fast), .ring_rst(ring_rst), .win(win));

  wire [25:0] outputs = {rdata, lock, band, gain, nsel, pump_en, preset, p25, p75, dcc_en, fast,
                         ring_rst, win};
  logic [25:0] unknown = 0;
  logic checking = 0;

  // Collect output bits that are ever X or Z once reset has taken hold
  always @(outputs)
    if (checking) mark_unknown();

  always @(lock)
    if (checking) $display("L %0d %b", $time, lock);

  task automatic mark_unknown;
    for (int i = 0; i < 26; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  // Apply one input change: 0 ref, 1 fb, 2 late, 3 vc_hi, 4 vc_lo, 5 rst_n, 6 addr, 7 wdata,
  // 8 we, 9 start checking the outputs
  task automatic apply(input int code, input longint value);
    case (code)
      0: ref_clk = value[0];
      1: fb_clk = value[0];
      2: late = value[0];
      3: vc_hi = value[0];
      4: vc_lo = value[0];
      5: rst_n = value[0];
      6: addr = value[3:0];
      7: wdata = value[7:0];
      8: we = value[0];
      9: begin
        checking = value[0];
        if (checking) mark_unknown();
      end
      default: begin
        $display("F unknown input %0d", code);
        $fflush();
        $finish(1);
      end
    endcase
  endtask

  // Serve the plant's requests until it quits
  initial begin
    string line;
    longint at;
    longint value;
    int code;
    int count;
    forever begin
      line = "";
      if ($fgets(line, 32'h8000_0000) == 0) begin
        $display("F input closed at %0d", $time);
        $fflush();
        $finish(1);
      end
      if (line.substr(0, 1) == "E ") begin
        count = $sscanf(line, "E %d %d %d", at, code, value);
        if (count != 3 || at < $time) begin
          $display("F bad event at %0d: %s", $time, line);
          $fflush();
          $finish(1);
        end
        #(at - $time);
        apply(code, value);
      end else if (line.substr(0, 1) == "G ") begin
        count = $sscanf(line, "G %d", at);
        if (count != 1 || at < $time) begin
          $display("F bad run request at %0d: %s", $time, line);
          $fflush();
          $finish(1);
        end
        #(at - $time);
        if (checking) mark_unknown();
        $display("O %0d %b %b", $time, outputs, unknown);
        $fflush();
      end else if (line.substr(0, 0) == "Q") begin
        $display("D %0d", $time);
        $fflush();
        $finish(0);
      end else begin
        $display("F unparsed request at %0d: %s", $time, line);
        $fflush();
        $finish(1);
      end
    end
  end
endmodule
