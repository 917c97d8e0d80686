# lane: the model's comparison launched its victim bit at the bench's phase edge, not at its crossing

Seen: a known-answer test of celsi.lane.model_comparison (tests/test_lane.py, the test that checks the
stimulus handed to the model) found the victim's stream placed phase_edge_lag_s early against its two
neighbours: 16 ps at tt_025C_1v80 on the parameter file tests/cases/model_params_tt.json.

Cause: model_comparison gave LinkModel.pad_waveform the bench's phase edge, T0_S + P * UI_S, as stream
bit 0's launch, where pad_waveform's time origin is that edge's 50 % crossing at the driver (the model's
lane_launch_s), which comes phase_edge_lag_s after it; the neighbours were launched from the crossing.

Fix: stream bit 0 is launched at m.lane_launch_s(P). On the typical parameter file (model only, Vref code
31, eight bits) the model's pad eye moves from 421.43 to 421.35 mV and its width stays 0.95 UI, so the
model rows' figures barely move; the test now fails on the old launch instant.
