// -----------------------------------------------------------------------------
// model_gains.svh   gain numerators of the model tests
// -----------------------------------------------------------------------------

// acquisition 0.163 and 6.6e-3, tracking 0.090 and 1.03e-3 UI per cycle per UI
localparam int ALPHA_ACQ_NUM = 512754;
localparam int RHO_ACQ_NUM   = 20762;
localparam int ALPHA_TRK_NUM = 283116;
localparam int RHO_TRK_NUM   = 3240;
