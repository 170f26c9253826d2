signoff sim tests/cases/record_tables/config.toml sparam --corner tt,ff_hot --at hg=0,1 --samples 3 -j 3 --out build/records/test/run
