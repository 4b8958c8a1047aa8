* Phase pull of the two converter paths at each corner: the lock half-width that
* the phase scan measured on 2026-12-21 (1.526, 2.315 and 1.670 kHz, extracted
* preamplifier core), rounded up. The offset bench's model takes it as its
* coupling term, because a sample's own scan costs minutes, and the phase scan
* fails its row phase_pull_bound when it measures more than stands here.
.param pull_khz_tt=1.6 pull_khz_ss_cold=2.4 pull_khz_ff_hot=1.75
