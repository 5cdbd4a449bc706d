kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain_1m"
figure = "tones.gain_1m_db"
min = -3.8
max = -2.4
about = "Gain at 1 MHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 4
about = "Output offset sigma"

[[spec]]
name = "pmcm_int1"
figure = "loop.pmcm_int1_deg"
min = 45
about = "Common-mode margin, each phase"

[[spec]]
name = "model_hd3"
figure = "model.hd3_err_db"
max = 3
about = "Model HD3 against transistors"
