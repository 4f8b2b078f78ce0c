import re

from test_rtl_benches import CASES, EVERY_MODULE, simulate


def test_no_output_of_rx_logic_is_unknown_after_reset(tmp_path):
    output = simulate("rx_logic_reset_tb", EVERY_MODULE, tmp_path)
    assert "FAIL" not in output, output
    assert "PASS rx_logic_reset" in output, output


def test_reset_bench_checks_every_output():
    text = (CASES / "rx_logic_reset_tb.sv").read_text()
    ports = re.findall(r"\.(\w+_o)\s*\((\w+)\)", text)
    checked = re.search(r"outputs = \{(.*?)\};", text, flags=re.DOTALL).group(1)
    names = {name.strip() for name in checked.split(",")}
    assert ports and all(signal in names for _, signal in ports), (ports, names)
