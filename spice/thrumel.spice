* Thrumel top level: two samplers, two C-DACs, comparator, ramp, TDC and the control logic

.subckt thrumel VDDA VSSA VDDD VSSD VREF VINP VINN CLK RST_N TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ DOUT_C[4] DOUT_C[3] DOUT_C[2] DOUT_C[1] DOUT_C[0] DOUT_F[4] DOUT_F[3] DOUT_F[2] DOUT_F[1] DOUT_F[0] DRDY

* input samplers, top-plate sampling
xsp VINP TOPP SAMPLE VDDA VSSA sampler
xsn VINN TOPN SAMPLE VDDA VSSA sampler

* C-DACs; only the N side's flip cap is ever switched
xdp TOPP DP[3] DP[2] DP[1] DP[0] VSSA RAMPP VREF VDDA VSSA cdac
xdn TOPN DN[3] DN[2] DN[1] DN[0] FLIP RAMPN VREF VDDA VSSA cdac

* comparator; OUTP is the decision the logic registers; SAMPLE parts its input pair from the
* top plates while they track, so the pair's gate charge is not sampled with the input
xcmp TOPP TOPN LATCH_CLK SAMPLE OUTP OUTN VALID CT_OUT IB_CMP VDDA VSSA comparator

* ramp and bias; SAMPLE turns on its outputs' helper sinks while the top plates track
xramp VREF PRE RUN SAMPLE TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RAMPP RAMPN IB_CMP IB_TDC VDDA VSSA ramp

* TDC, started behind RUN and stopped by the comparator's continuous-time output;
* its delay-locked loop holds the stage delay to a 72nd of the CLK period
xtdc START CT_OUT DONE TDC_CLR CLK Q[23] Q[22] Q[21] Q[20] Q[19] Q[18] Q[17] Q[16] Q[15] Q[14] Q[13] Q[12]
+ Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0] IB_TDC VDDA VSSA VDDD tdc

* control logic on kit cells
xctrl CLK RST_N TEST VALID OUTP DONE Q[23] Q[22] Q[21] Q[20] Q[19] Q[18] Q[17] Q[16] Q[15] Q[14]
+ Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ SAMPLE LATCH_CLK DP[3] DP[2] DP[1] DP[0] DN[3] DN[2] DN[1] DN[0] FLIP PRE RUN START TDC_CLR
+ DOUT_C[4] DOUT_C[3] DOUT_C[2] DOUT_C[1] DOUT_C[0] DOUT_F[4] DOUT_F[3] DOUT_F[2] DOUT_F[1] DOUT_F[0] DRDY
+ VDDD VSSD thrumel_ctrl

* wire loads of the long control and result nets
xw1 SAMPLE VSSD cparasitic c=20f
xw2 LATCH_CLK VSSD cparasitic c=10f
xw3 RUN VSSD cparasitic c=10f
xw4 CT_OUT VSSA cparasitic c=10f
xw5 TDC_CLR VSSD cparasitic c=10f
.ends thrumel
