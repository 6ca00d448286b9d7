signoff sim config.toml startup stability regulation top --corner hot_low --samples 0 -j 2 --out runs/hot_low
