signoff sim config.toml --schematic loadstep --corner slow_cold --samples 3 -j 2 --out runs/offset_steps
