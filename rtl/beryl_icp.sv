// beryl_icp: the charge-pump current code per mode, from the centring code that frequency
// acquisition found. A higher centring code means a slower VCO (a lower fine-path Kvco), which
// gets more pump current; half speed halves the detector's phase per VCO phase and takes about
// twice the current of full rate. The bands are the design's table (beryl/model/icp.py, BANDS,
// chosen from the model's jitter-transfer bandwidth); tests/test_rtl_icp.py holds this module to
// that table over every code and both modes, with pull_in low.
//
//   centring code   full rate   half speed
//   0 .. 231        0           2
//   232 .. 380      0           3
//   381 .. 511      1           3
//
// The pump's codes are 2, 3, 5 and 6 half units (cp's sheet: about 28, 42, 67 and 80 uA at tt), so
// code 1 is half a step above code 0; the band edges sit half way between the corners' centring codes
// on the nine-bit DAC (fast 178, tt 287, slow 476 in the model bench).
//
// The pull-in gear: while pull_in is high (beryl_seq: in LOCK and WAKELOCK, the loop pulling in after
// the handover) the pump runs at its largest code, 3, in both modes. Frequency acquisition leaves the
// VCO up to half a centring step from the data (these figures are the six-bit DAC's, whose step was
// about 47 MHz at tt: its code 34 was 21 MHz above 5 GHz, and data 300 ppm fast left 19.5 MHz; the
// nine-bit DAC's acquisition leaves at most 5 MHz, 6.5 MHz with the data's 300 ppm, and the gear is
// kept), and until the coarse path follows, only the proportional path holds that error: at the table's code at tt (code 0, 26.8 uA) the detector's
// largest mean output held 9.2 MHz down and 11.4 MHz up there (the link model on the logic bench's
// tt set, extracted VCO, the pump's earlier codes of 1 to 4 units), less than the residual, so the loop slips cycles, the detector's sawtooth
// averages out and the coarse path never follows. At code 3 (then 97 uA, 3.6 times the current; now 80 uA,
// 2.8 times, which scales those figures to about 27 and 34 MHz) the
// proportional path holds 33 MHz down and 41 MHz up, the phase locks without slipping, and the coarse
// node then takes the offset over within a few of its loop time constants (tau / (1 + M), 0.15 us at
// tt). After idle the coarse node has relaxed toward vref, so a wake has the same residual to
// pull in as a cold start: hence WAKELOCK too. In DATA, pull_in is low and the table's code sets the
// loop's bandwidth (the jitter-transfer rows are the table code's): the gear only speeds the pull-in.
module beryl_icp
  import beryl_pkg::*;
(
    input  logic [CENTRE_BITS-1:0] centre,
    input  logic                   half,
    input  logic                   pull_in,
    output logic [1:0]             icp
);
  always_comb begin
    if (pull_in) icp = 2'd3;
    else if (centre >= CENTRE_BITS'(381)) icp = half ? 2'd3 : 2'd1;
    else if (centre >= CENTRE_BITS'(232)) icp = half ? 2'd3 : 2'd0;
    else icp = half ? 2'd2 : 2'd0;
  end
endmodule
