signoff sim config.toml pgthresh_ldo_order --corner slow_cold --samples 3 -j 2 --out runs/offset_pg
