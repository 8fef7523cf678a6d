import pytest

from benchlib import BenchError
import settings

REGISTERS = """
module register_block #(
  parameter logic [3:0] RESET_SAMPLE_DELAY = 4'd{delay}
) ();
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= 8'h{control};
      sample_delay <= RESET_SAMPLE_DELAY;
    end else begin
      if (reg_we) begin
          CONTROL:      control <= {{2'b00, reg_wdata[5:0]}};
      end
    end
  end
endmodule
"""


def test_reads_strength_and_delay():
    assert settings.reset_settings(REGISTERS.format(delay=8, control="31")) == {"strength": 3, "sample_delay": 8}
    assert settings.reset_settings(REGISTERS.format(delay=3, control="11")) == {"strength": 1, "sample_delay": 3}
    # strength sits in bits 5:4, not 1:0
    assert settings.reset_settings(REGISTERS.format(delay=0, control="23"))["strength"] == 2


def test_the_product_rtl_is_read():
    values = settings.reset_settings()
    assert 0 <= values["strength"] <= 3 and 0 <= values["sample_delay"] <= 15


@pytest.mark.parametrize("text", [
    "",
    REGISTERS.format(delay=8, control="31").replace("RESET_SAMPLE_DELAY = 4'd8", "RESET_SAMPLE_DELAY = 8"),
    REGISTERS.format(delay=8, control="31").replace("control <= 8'h31;", "control <= ctl_q;"),
    REGISTERS.format(delay=19, control="31"),
    REGISTERS.format(delay=8, control="31") + "      control <= 8'h11;\n",
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        settings.reset_settings(text)
