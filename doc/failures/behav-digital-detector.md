# Digital detector stand-in

The first detector stand-in was built from XSPICE flip-flops behind an adc_bridge. The bridge's default delay of 1 ns moved every pump pulse a full nanosecond after the edges it compared, and its events land on the analog time points, so the locked error stepped between 0 and 2 ps with the 2 ps maximum step. The detector and the retiming flops are now behavioural current-switched latches on 1 fF nodes, which resolve edge times between time points. The first 121 ns run of benches/behav/loop_behav.sp showed the steps, and the rerun settled smoothly.
