from notaryfeed import rst


def test_page_has_title_text_and_table(tmp_path, capsys):
    table = rst.table(["Corner", "dBm"], [["tt", "-1.5"]])
    path = tmp_path / "page.rst"
    rst.page(str(path), "Sweep", "Written by a test.", table)
    assert path.read_text() == f"Sweep\n=====\n\nWritten by a test.\n\n{table}"
    assert capsys.readouterr().out == table + "\n"
