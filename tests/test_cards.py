import pytest

from notaryfeed import cards


def test_card_read_back(tmp_path):
    path = tmp_path / "notary_feed_fit.spice"
    path.write_text(".model notary_feed_fit notary_feed gf=1.68 q=2.18 f0=4.96e+10\n")
    assert cards.read_card(str(path)) == {"gf": 1.68, "q": 2.18, "f0": 4.96e10}


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "notary_feed_fit.spice"
    path.write_text(".model notary_feed_fit notary_feed gf=\n")
    with pytest.raises(ValueError):
        cards.read_card(str(path))


def test_missing_corner_fails(tmp_path, capsys):
    assert cards.main([str(tmp_path), str(tmp_path / "cards.spice"), str(tmp_path / "page.rst")]) == 1
    assert "cards:" in capsys.readouterr().err


def test_cards_name_each_corner():
    text = cards.cards({"tt": {"gf": 1.5}, "ss_hot": {"gf": 1.2}})
    assert ".model notary_feed_tt notary_feed gf=1.5" in text
    assert ".model notary_feed_ss_hot notary_feed gf=1.2" in text
