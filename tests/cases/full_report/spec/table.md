| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| wake | at most 50 us | 31.2 us | ss_1v08_70c | pass |
| function_audio | at least 70 dB | 52.0 dB | ff_1v32_0c | fail |
