* ==============================================================================
* barsync.sp   top level of the gated-oscillator CDR
* ==============================================================================

.subckt barsync din enable clk_ref iref clk data done trim0 trim1 trim2 trim3 trim4
+ trim5 vdda vddd vss

* ---------------------------------------------------------------- calibration logic
xlogic clk_ref clk enable trim0 trim1 trim2 trim3 trim4 trim5 osc_en done vddd vss
+ cal_logic

* ---------------------------------------------------------------- bias
xbias iref trim0 trim1 trim2 trim3 trim4 trim5 enable vbp vbn vdda vss bias_trim

* ---------------------------------------------------------------- gated core
xcore din enable osc_en done vbp vbn clk data vdda vss gated_core

.ends barsync
