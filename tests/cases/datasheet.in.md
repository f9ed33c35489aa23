# Test sheet

Made from {{run}}.

{{characteristics
rise | Rise
fall | Fall
gain | Gain
trip_rise hys=1 | VR, every code
rise_mismatch | Rise in mismatch
vf_mismatch | VF in mismatch
zero_a | Zero A
zero_b | Zero B
seq_failures view=RTL | Sequencer failures
noise | Noise
}}

{{hysteresis trip_fall trip_rise trip_window default=1}}

{{open}}
