..
   ============================================================================
   bw_3db-4.rst    fourth attempt, lighter drive node, kept
   ============================================================================

bw_3db, attempt 4
=================

At ff_hot_low the gates of the pull-up M12 and its Z copy M13 were 1.10 pF
of the 1.30 pF on the follower's drive node. The attempt narrowed M12 and
M13 from 31.2/3.5 to 20.4/3.5, and the sense device M20 from 7.8/3.5 to
5.1/3.5, with the bias units of attempt 3. The nominal bandwidth at
ff_hot_low rose from 2.30 to 2.52 MHz at vcm 0.7 V, and the worst with
mismatch to 2.401 MHz at ff_hot_low, vcm 0.7 V, sample 1 (`signoff sim
signoff/tinyshunt.toml ac` on commit cb694fa, extracted core, every corner
and vcm with 10 samples). Two other draws (`--seed 2` and `--seed 3`) gave
2.454 and 2.474 MHz. loop_pm rose from 53.0 to 55.1 degrees worst. The
whole-circuit gain at ff_hot_low rose from 9.82 to 9.87 and fell by 0.01 at
the other corners. A pull-up at 0.8 times the width gave only 2.434 MHz
nominal. The change was kept, and the final figure is in the README.
