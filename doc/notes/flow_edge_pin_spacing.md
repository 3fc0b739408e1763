# Edge pin against the power grid in the flow of mt_ctrl

The stock flow was run on a copy of rtl/mt_ctrl.sv in which a two-flop synchroniser of rst_n drives the reset of the search registers, so that the configuration would be known to hold once the synchroniser lands. With the flow's default core margin of 1 µm, detailed routing took 22 iterations and 237 s, against 4 iterations and 50 to 60 s in every other run. One metal spacing violation on met3, between the output pin gsel[2] on the right edge and VSS, stayed from the fourth iteration to the twenty-first. The last met4 stripe of the grid runs within 1 µm of that edge, and its via stack to the met1 rails leaves met3 pads beside the pins that the I/O placer puts on met3.

The design configuration now sets CORE_MARGIN to 4 µm, which keeps the grid 4 µm inside the die edge. The same copy then routed clean in 4 iterations.

In that run the worst slack at the fast corner was 0.099 ns, a removal check from the second synchroniser flop to the reset pin of a search register. Hold repair treats removal like hold and stops at HOLD_SLACK_MARGIN, which was 0.1 ns. The margin is now 0.2 ns, and the worst fast slack became 0.21 ns.

The table below gives each run of the flow (`make` in $FLOW_HOME with the project's config.mk, 2 cores). Slacks are the worst of setup, hold, recovery and removal at each corner with the 5 % derate, as flow/sar_flow.py prints them.

| RTL | core margin (µm) | hold margin (ns) | routing iterations | violations left | slow slack (ns) | fast slack (ns) |
|---|---|---|---|---|---|---|
| as committed | 1 | 0.1 | 4 | 0 | 0.885 | 0.282 |
| with synchroniser | 1 | 0.1 | 22 | 0 | 0.520 | 0.163 |
| with synchroniser | 4 | 0.1 | 4 | 0 | 0.188 | 0.099 |
| with synchroniser | 4 | 0.2 | 4 | 0 | 0.526 | 0.210 |
| as committed | 4 | 0.2 | 4 | 0 | 0.888 | 0.281 |

"As committed" is rtl/mt_ctrl.sv before the synchroniser of review R19 landed. The synchroniser that landed differs from the copy above, and the CI run of commit 3fbd43d gave 0 violations, 0.691 ns at the slow corner and 0.211 ns at the fast corner for it, both from the hold check between the two synchroniser flops.
