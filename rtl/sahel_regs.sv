`timescale 1ps/1ps
// Register block

module sahel_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic [7:0] status,
  output logic [7:0] rdata,
  output logic       enable,
  output logic [1:0] nsel,
  output logic       dcc_enable,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic       pump_override,
  output logic [2:0] pump_value,
  output logic [1:0] window,
  output logic       restart
);

  localparam ADDR_CTRL    = 4'd0;
  localparam ADDR_BAND    = 4'd1;
  localparam ADDR_PUMP    = 4'd2;
  localparam ADDR_LOCKWIN = 4'd3;
  localparam ADDR_STATUS  = 4'd4;

  logic write_ctrl;
  logic write_band;
  logic write_pump;
  logic write_lockwin;
  logic nsel_valid;
  logic nsel_change;
  logic [7:0] read_value;

  // Decode writes
  assign write_ctrl    = we && addr == ADDR_CTRL;
  assign write_band    = we && addr == ADDR_BAND;
  assign write_pump    = we && addr == ADDR_PUMP;
  assign write_lockwin = we && addr == ADDR_LOCKWIN;
  assign nsel_valid    = wdata[2:1] != 2'b11;
  assign nsel_change   = write_ctrl && nsel_valid && wdata[2:1] != nsel;

  // Select read data
  always_comb begin
    case (addr)
      ADDR_CTRL:    read_value = {4'd0, dcc_enable, nsel, enable};
      ADDR_BAND:    read_value = {4'd0, band_override, band_value};
      ADDR_PUMP:    read_value = {4'd0, pump_override, pump_value};
      ADDR_LOCKWIN: read_value = {6'd0, window};
      ADDR_STATUS:  read_value = status;
      default:      read_value = 8'd0;
    endcase
  end

  // Registers, registered read data and the restart pulse
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      nsel          <= 2'b01;
      dcc_enable    <= 1'b1;
      band_override <= 1'b0;
      band_value    <= 3'd4;
      pump_override <= 1'b0;
      pump_value    <= 3'd4;
      window        <= 2'd2;
      restart       <= 1'b0;
      rdata         <= 8'd0;
    end else begin
      if (write_ctrl) begin
        enable     <= wdata[0];
        dcc_enable <= wdata[3];
        if (nsel_valid)
          nsel <= wdata[2:1];
      end
      if (write_band) begin
        band_override <= wdata[3];
        band_value    <= wdata[2:0];
      end
      if (write_pump) begin
        pump_override <= wdata[3];
        pump_value    <= wdata[2:0];
      end
      if (write_lockwin)
        window <= wdata[1:0];
      restart <= nsel_change || write_band || (write_ctrl && wdata[4]);
      rdata   <= read_value;
    end
  end

endmodule
