// -----------------------------------------------------------------------------
// vintap_regs.sv   register block on the reference clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module vintap_regs
  import vintap_pkg::*;
(
  input  logic                     fref,
  input  logic                     rst_n,

  input  logic [2:0]               reg_addr,
  input  logic [7:0]               reg_wdata,
  input  logic                     reg_we,
  output logic [7:0]               reg_rdata,

  input  logic                     lock,
  input  logic                     cal_fail,
  input  logic                     gear,
  input  logic [3:0]               state,
  input  logic [4:0]               band_active,
  input  logic [6:0]               fine_active,

  output logic                     enable,
  output logic                     restart,
  output logic [3:0]               word,
  output logic                     word_changed,
  output logic [4:0]               band_preset,
  output logic [6:0]               fine_preset,
  output logic [7:0]               gain,
  output logic                     preset_mode,
  output logic                     start_track,
  output logic                     hold_gear,
  output logic                     oscillator_on,
  output logic [8*COEFF_BYTES-1:0] coefficients
);

  logic       word_error;
  logic [3:0] pointer;
  logic       word_legal;

  assign word_legal = (reg_wdata[3:0] >= WORD_MIN) && (reg_wdata[3:0] <= WORD_MAX);

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      restart      <= 1'b0;
      word         <= WORD_RESET;
      word_changed <= 1'b0;
      word_error   <= 1'b0;
      band_preset  <= BAND_RESET;
      fine_preset  <= FINE_RESET;
      gain         <= GAIN_RESET;
      preset_mode  <= 1'b0;
      start_track  <= 1'b0;
      hold_gear    <= 1'b0;
      oscillator_on <= 1'b0;
      pointer      <= '0;
      coefficients <= COEFF_RESET;
    end else begin
      restart      <= 1'b0;
      word_changed <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable  <= reg_wdata[0];
            restart <= reg_wdata[1];
          end

          // refused words leave N alone and raise word_error
          ADDR_WORD: begin
            if (word_legal) begin
              word         <= reg_wdata[3:0];
              word_changed <= reg_wdata[3:0] != word;
              word_error   <= 1'b0;
            end else begin
              word_error   <= 1'b1;
            end
          end

          ADDR_BAND: band_preset <= reg_wdata[4:0];
          ADDR_FINE: fine_preset <= reg_wdata[6:0];
          ADDR_GAIN: gain        <= reg_wdata;

          ADDR_TEST: begin
            preset_mode   <= reg_wdata[0];
            start_track   <= reg_wdata[1];
            hold_gear     <= reg_wdata[2];
            oscillator_on <= reg_wdata[3];
            pointer       <= '0;
          end

          ADDR_COEFF: begin
            coefficients[8*pointer +: 8] <= reg_wdata;
            pointer <= (pointer == 4'(COEFF_BYTES - 1)) ? '0 : pointer + 4'd1;
          end

          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {6'd0, restart, enable};
      ADDR_WORD:    reg_rdata = {4'd0, word};
      ADDR_STATUS:  reg_rdata = {state, gear, word_error, cal_fail, lock};
      ADDR_BAND:    reg_rdata = {3'd0, band_active};
      ADDR_FINE:    reg_rdata = {1'b0, fine_active};
      ADDR_GAIN:    reg_rdata = gain;
      ADDR_TEST:    reg_rdata = {4'd0, oscillator_on, hold_gear, start_track, preset_mode};
      default:      reg_rdata = coefficients[8*pointer +: 8];
    endcase
  end

endmodule

`default_nettype wire
