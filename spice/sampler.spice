* CDS sampler
.subckt sampler pre s vbase vclamp track park bypass clamp vdd vss

* CONTROL COMPLEMENTS
XMtn  track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum inverter, drives one TG
XMtp  track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; twice the NMOS for a balanced edge
XMbn  bypass_b bypass vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; twice the TG gate of track
XMbp  bypass_b bypass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; twice the NMOS for a balanced edge
XMpn  park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum inverter, drives one TG
XMpp  park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; twice the NMOS for a balanced edge

* RC FILTER
XR1   pre r vss rppd w=2u l=96.5u                               ; 12.5 kOhm, 250 ns with Cc and Cg in series
XMyn  pre bypass plate vss sg13_lv_nmos w=10u l=0.13u ng=2      ; bypass straight to the plate, 12 ns with Cc
XMyp  pre bypass_b plate vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; carries the top of the pre range

* TRACK AND PARK
XMkn  r track plate vss sg13_lv_nmos w=6u l=0.13u ng=1          ; under a fifth of R at mid-rail at slow_cold
XMkp  r track_b plate vdd sg13_lv_pmos w=12u l=0.13u ng=2        ; carries the top of the pre range
XMpkn plate park vbase vss sg13_lv_nmos w=2u l=0.13u ng=1      ; vbase at 0.30 V
XMpkp plate park_b vbase vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; vbase at 0.85 V, as fast as XMpkn at slow_cold

* DIVIDER AND CLAMP
XCc   s plate cap_cmim w=28.8u l=28.8u m=32                     ; 40 pF, kT/C of the first sample; 32 units interleaved with XCg's, so the divider holds 0.5 under a gradient
XCg   s vss cap_cmim w=28.8u l=28.8u m=32                       ; 40 pF, halves the residual for the follower; units as XCc
XMcl  s clamp vclamp vss sg13_lv_nmos w=4u l=0.13u ng=1         ; 150 ns into 80 pF at 0 V and about 500 ns at 0.28 V, 3 fC of injection

.ends sampler
