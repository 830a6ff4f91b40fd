# Spike at wake at the fast, low-supply, hot crossing

The first run of `make crossings` with the extracted core counted one spike in the zero-input wake at the crossing of ff, 1.62 V and 85 C, and counted it again as a runt, 1.6 ns wide. The Schmitt trigger's node `trip` starts at 0 V when vddv comes up. With vout at 0 V it charges only through the long PMOS stack, which the feedback device MP3 starves while `trip` is low, so it sat near 0.6 V and `set` stayed high. The pulse latch fired once about 9 ns after `en`, behind `hold`. At this crossing the reference is ready about 19 ns after `en`, and `hold` fell while that pulse was still up, so its last 1.6 ns reached `spike`.

MN20, an lvt NMOS follower from vddv to `trip` with its gate on `hold`, now holds `trip` near vddv less a threshold while `hold` is asserted. `set` stays low, the latch wakes reset, and no pulse is left to overlap the release of `hold`. In operation `hold` is low and MN20 is off. The wake bench on the extracted core then gave no spike with zero input and no runt at all five crossings (`signoff sim crossings/macro.toml wake --corner fast_low,slow_hot,fast_cold,slow_passives_low,fast_passives_high`), and the next `make crossings` recorded the same in doc/crossings.md.
