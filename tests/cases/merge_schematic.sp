.subckt pair vdd vss a b y
xin y a t vss sg13_lv_nmos w=6u l=0.13u ng=3 $ one device in three fingers
xtail1 t b vss vss sg13_lv_nmos w=2u l=0.3u
xtail2 t b vss vss sg13_lv_nmos w=2u l=0.3u
xload y vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pair
