# Controller hold attempts

flow_hold takes the worst register hold slack and the request skew, which is the earliest rising cmp_req against the latest step (up, dn, sample and trim_step) that the same clock edge launches, plus the 0.1 ns that the request delay covers. Each run below is one run of `signoff sim signoff/okeweave.toml flow -j 2` with ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast) and the 5 % derate. The changes of each run are listed in the setup attempts.

## Runs

| Run | Register hold slow | Register hold fast | Skew slow, rising edge | Skew slow, falling edge | Skew fast, rising edge | Skew fast, falling edge |
|---|---|---|---|---|---|---|
| baseline | 0.190 | 0.140 | −0.684 | −0.877 | −0.139 | −0.192 |
| 1 | 0.127 | 0.105 | −0.431 | −0.465 | −0.026 | −0.058 |
| 2 | 0.190 | 0.147 | −0.182 | −0.292 | 0.021 | −0.009 |
| 3 | 0.130 | 0.104 | −0.204 | −0.137 | −0.001 | 0.044 |
| 4 | 0.156 | 0.121 | −0.241 | −0.123 | −0.011 | 0.046 |
| 5 | 0.144 | 0.120 | −0.168 | −0.134 | 0.018 | 0.045 |
| 6 | 0.187 | 0.143 | −0.221 | −0.184 | −0.010 | 0.033 |
| 7 | 0.121 | 0.100 | −0.285 | −0.189 | −0.027 | 0.029 |
| 8 | 0.164 | 0.126 | −0.240 | −0.189 | −0.013 | 0.030 |

All figures are in ns. Run 8 is the committed design (see the setup attempts for its change).

## Attempts on the request skew

1. Run 1 gave every step output one gate on flops of its own, while cmp_req stayed the XOR of two flops, which is the slowest of those gates. The request's lead fell from 0.98 to 0.57 ns at slow.
2. Run 2 kept the nets of the step gates and the request from repair, so that no buffer sits after a step gate, and the lead fell to 0.39 ns.
3. Run 3 put a buffer (sky130_fd_sc_hd__buf_1, 0.21 ns at slow and 0.06 ns at fast) in the falling-edge path of the request. The timer sees the request's falling-edge flop as able to raise cmp_req, and the steps released at cycle 10 come through an AND3, so that edge needs the delay. The falling edge improved from −0.292 to −0.137 ns at slow.
4. Runs 5 to 7 lightened the SAR flop's outputs and made dn wait for its SAR bit. The rising edge stayed between −0.17 and −0.29 ns at slow.

The skew cannot close at slow while cmp_req also meets 1.5 ns. The check charges the 5 % derate to the whole launch path of each output, including about 1.1 ns of clock tree, so the earliest request and the latest step of the same structure differ by about 0.1 × 2.4 ns = 0.24 ns, more than the 0.1 ns allowed. The request therefore has to be about 0.14 ns slower than the slowest step. The slowest steps take 1.42 to 1.47 ns from their clock (a flop's clock-to-output and an AND3), and with the derate on the clock tree that leaves the request less than 0.1 ns of room below 1.5 ns. In run 7 cmp_req itself misses 1.5 ns by 0.07 ns after a rising edge and by 0.10 ns after a falling edge, so a further delay on the request would only move the miss from flow_hold to flow_setup.

At fast the same structure leaves the rising edge within 0.03 ns of zero on either side.

## What would move it

- Releasing up, dn and trim_step at the rising edge of cycle 11 in place of the falling edge of cycle 10 would make them single-edge outputs (an AND2 of a step flop and the SAR bit). The falling edge would then launch only sample among the steps, and its skew would rise from −0.19 to about +0.3 ns at slow without the request's buffer, while the rising edge and the outputs would gain about 0.05 ns from the AND2. The rising edge would still miss by about 0.2 ns. This moves an event of the slot frame, which the architecture and the whole-converter benches fix, so it was not done.
- The skew check does not credit the clock path that the request and the step share, as the timer does for a register-to-register path. With that credit the rising edge would gain about 0.1 ns at slow.
