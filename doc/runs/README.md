# Sign-off runs of the datasheet

robia.csv and robia_core.csv are the values.csv files of one `signoff run` of signoff/robia.toml and of signoff/robia_core.toml, and robia.json and robia_core.json keep the commit, the verdict, each row's status and the figures of that run, with the hold and bias-line times read from its settle and startup logs. `make datasheet` (doc/datasheet.py --take) writes all four from build/signoff/ on a committed tree, and doc/datasheet.py then rewrites the tables of doc/datasheet.rst and README.md from them. Edit none of them by hand.
