* inner wire loads of cal_hold and trim_gm, estimated
* The leaves carry none, because extraction gives the drawn cal_core its own.
* Instance names are those of cal_loop.
cw_hold_ota xhold.ota 0 5f
cw_hold_tee_p xhold.tee_p 0 5f
cw_hold_tee_n xhold.tee_n 0 5f
cw_hold_push xhold.push 0 5f
cw_hold_pull xhold.pull 0 5f
cw_hold_pull_low xhold.pull_low 0 5f
cw_hold_replica xhold.replica 0 5f
cw_hold_sink_a xhold.sink_a 0 5f
cw_hold_sink_b xhold.sink_b 0 5f
cw_hold_pbias xhold.pbias 0 5f
cw_trim_src_p xtrim.src_p 0 5f
cw_trim_src_n xtrim.src_n 0 5f
cw_trim_drain_p xtrim.drain_p 0 5f
cw_trim_drain_n xtrim.drain_n 0 5f
