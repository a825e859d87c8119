from contra_mode import cli, paper


def test_paper_command_prints_the_table(capsys):
    assert cli.main(["paper", "--large", "20000"]) == 0
    text = capsys.readouterr().out
    assert "deterministic CMRR (eq. 16)   63.67 dB" in text
    assert "process CMRR (eq. 45)         56.20 dB" in text
    assert "draw of 200" in text and "seed 1" in text


def test_paper_command_repeats_itself(capsys):
    cli.main(["paper", "--large", "1000", "--seed", "5"])
    first = capsys.readouterr().out
    cli.main(["paper", "--large", "1000", "--seed", "5"])
    assert capsys.readouterr().out == first


def test_paper_command_refuses_a_single_sample(capsys):
    assert cli.main(["paper", "--samples", "1"]) == 2
    assert "samples must be" in capsys.readouterr().err


def test_reproduction_figures():
    figures = paper.reproduction(large=1000)
    assert figures["sigma_abs_y"] > 2.9e-4
    assert abs(figures["median_c"] * abs(figures["d"]) - 1) < 1e-3
