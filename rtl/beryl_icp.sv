// beryl_icp: the charge-pump current code per mode, from the centring code that frequency
// acquisition found. A higher centring code means a slower VCO (a lower fine-path Kvco), which
// gets more pump current; half speed halves the detector's phase per VCO phase and takes about
// twice the current of full rate. The bands are the design's table (beryl/model/icp.py, BANDS,
// chosen from the model's jitter-transfer bandwidth); tests/test_rtl_icp.py holds this module to
// that table over every code and both modes.
//
//   centring code   full rate   half speed
//   0 .. 23         0           1
//   24 .. 40        0           2
//   41 .. 63        1           3
module beryl_icp (
    input  logic [5:0] centre,
    input  logic       half,
    output logic [1:0] icp
);
  always_comb begin
    if (centre >= 6'd41) icp = half ? 2'd3 : 2'd1;
    else if (centre >= 6'd24) icp = half ? 2'd2 : 2'd0;
    else icp = half ? 2'd1 : 2'd0;
  end
endmodule
