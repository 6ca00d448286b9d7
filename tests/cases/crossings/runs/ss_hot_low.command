signoff sim config.toml --schematic startup stability regulation pgthresh top --corner ss_hot_low --samples 0 -j 2 --out runs/ss_hot_low
