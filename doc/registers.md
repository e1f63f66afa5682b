# Controller registers

Registers are written on the rising edge of `ck_ctl` while `reg_we` is asserted. Read
data is registered, so it is valid one `ck_ctl` cycle after `reg_addr` is set.

| addr | name | access | bits | reset | notes |
|---|---|---|---|---|---|
| 0x0 | N_bw | R/W | [3:0] | 4 | writes below 2 read back 2, above 15 read back 15 |
| 0x1 | wake_count | R/W | [7:0] | 16 | every-cycle corrections after a wake |
| 0x2 | lol count | R/W | [3:0] | 8 | corrections in one direction that raise `lol`, clamped to 1 to 15 |
| 0x3 | preset code | R/W | [7:0] | 0 | clamped to 184 |
| 0x4 | command | W | [0] LOAD, [1] SEARCH | | LOAD acts only while `en` is low, and the next wake starts from the preset code. SEARCH is ignored in STANDBY and STARTUP. Reads 0. |
| 0x8 | code k | R | [7:0] | 0 | |
| 0x9 | chain E tap | R | [7:0] | 0 | even, 0 to 22 |
| 0xA | chain O tap | R | [7:0] | 1 | odd, 1 to 23 |
| 0xB | status | R | [5:3] state, [2] oor, [1] lol, [0] lock | 0 | state 0 STARTUP, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 STANDBY, 5 WAKE |
| 0xC | wsel | R | [7:0] | 0 | |

## Behaviour where the plan is silent

- `oor` is set when a correction is blocked at code 0 or 184, and clears at the next
  step taken.
- `lock` is gated by `ck_alive`.
- A clock stop, caught by an asynchronous set, sends ACQUIRE, TRACK and WAKE to WAKE, and
  STARTUP or SEARCH back to STARTUP.
- `standby` passes through a two-flop synchroniser.
- SEARCH is not built. The state hands straight to ACQUIRE from the current code, and
  `lol` only raises its flag.
