// -----------------------------------------------------------------------------
// vintap_regs.sv   register block on the reference clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module vintap_regs
  import vintap_pkg::*;
(
  input  logic       fref,
  input  logic       rst_n,

  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       lock,
  input  logic       cal_fail,
  input  logic       gear,
  input  logic [3:0] state,
  input  logic [5:0] band_active,
  input  logic [6:0] fine_active,
  input  logic [7:0] gain_active,
  input  logic [1:0] restarts,
  input  logic [5:0] bubbles,

  output logic       enable,
  output logic       restart,
  output logic [3:0] word,
  output logic       word_changed,
  output logic [5:0] band_preset,
  output logic [6:0] fine_preset,
  output logic       gain_write,
  output logic [7:0] gain_preset,
  output logic       preset_mode,
  output logic       start_track,
  output logic       hold_gear,
  output logic       oscillator_on
);

  logic       word_error;
  logic       word_legal;
  logic [2:0] address;
  logic [7:0] data;
  logic       write;

  assign word_legal = (data >= 8'(WORD_MIN)) && (data <= 8'(WORD_MAX));

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  // The bus is registered as it comes and written a cycle later, so no
  // decoding sits between the pins and the first registers.
  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      address <= '0;
      data    <= '0;
      write   <= 1'b0;
    end else begin
      address <= reg_addr;
      data    <= reg_wdata;
      write   <= reg_we;
    end
  end

  // Pulses clear themselves in the cycle after a write, so they keep FREF.
  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      restart      <= 1'b0;
      word_changed <= 1'b0;
      gain_write   <= 1'b0;
    end else begin
      restart      <= write && address == ADDR_CONTROL && data[1];
      word_changed <= write && address == ADDR_WORD && word_legal && data[3:0] != word;
      gain_write   <= write && address == ADDR_GAIN;
    end
  end

  // The settings change only in a write cycle, so only a write cycle clocks
  // them.
  logic settings_clock;

  vintap_clock_gate settings_gate (
    .clock       (fref),
    .enable      (write),
    .gated_clock (settings_clock)
  );

  always_ff @(negedge settings_clock or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      word          <= 4'(WORD_RESET);
      word_error    <= 1'b0;
      band_preset   <= 6'(BAND_START);
      fine_preset   <= 7'(FINE_START);
      gain_preset   <= 8'(GAIN_RESET);
      preset_mode   <= 1'b0;
      start_track   <= 1'b0;
      hold_gear     <= 1'b0;
      oscillator_on <= 1'b0;
    end else if (write) begin
      case (address)
        ADDR_CONTROL: enable <= data[0];

        // a refused word leaves N and the loop alone
        ADDR_WORD: begin
          if (word_legal) begin
            word       <= data[3:0];
            word_error <= 1'b0;
          end else begin
            word_error <= 1'b1;
          end
        end

        ADDR_BAND: band_preset <= data[5:0];
        ADDR_FINE: fine_preset <= data[6:0];
        ADDR_GAIN: gain_preset <= data;

        ADDR_TEST: begin
          preset_mode   <= data[0];
          start_track   <= data[1];
          hold_gear     <= data[2];
          oscillator_on <= data[3];
        end

        default: ;
      endcase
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
      ADDR_BAND:    reg_rdata = {2'd0, band_active};
      ADDR_FINE:    reg_rdata = {1'b0, fine_active};
      ADDR_GAIN:    reg_rdata = gain_active;
      ADDR_TEST:    reg_rdata = {4'd0, oscillator_on, hold_gear, start_track, preset_mode};
      default:      reg_rdata = {restarts, bubbles};
    endcase
  end

endmodule

`default_nettype wire
