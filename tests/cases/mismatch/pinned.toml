# The three samples of the convert walk that failed on the decoder sized with a fixed setup factor,
# kept as cases that must pass. Each sample pins one of those mismatch draws, for example:
# signoff sim tests/cases/mismatch/pinned.toml convert_pinned
include = "signoff/rowdec_sky130.toml"

[[bench]]
name = "convert_pinned"
cell = "rowdec"
command = "sh tests/cases/mismatch/pinned.sh"

[[spec]]
name = "convert_pinned_seeds"
cell = "rowdec"
figure = "convert_pinned.failures"
max = 0
unit = "events"
samples = 3
corners = ["ss_cold"]
reason = "the three draws failed at ss_cold with VDDL 10 % low"
at = {vddl = 0.81}
about = "the convert walk under the mismatch draws of seeds 7062, 7131 and 7194"
