# Register names lost in the flow's synthesis

The stock flow's synthesis recoded the search's phase register one-hot (29 flip-flops instead of 25), so the routed netlist's registers no longer carried the RTL's names and the leakage bench could not load them with the done state of the RTL search. The flow now synthesises with FSM recoding off (-nofsm, as rtl/synth.ys does), and the bench follows the flow's port and fanout buffers and inverters from each flop to a register-named net.
