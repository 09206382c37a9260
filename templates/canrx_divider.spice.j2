* {{ generator }}
* canrx_divider: matched input divider, {{ arms.T.series }} top segments a side
.subckt canrx_divider CANH CANL INH INL VREFP VSS
{%- set sides = [
    {"tag": "H", "pin": "CANH", "tap": "INH", "x_end": "VSS"},
    {"tag": "L", "pin": "CANL", "tap": "INL", "x_end": "VREFP"}] %}
{%- for side in sides %}
{%- set ends = {"T": side.pin, "A": "VREFP", "B": "VSS", "X": side.x_end} %}
{%- for arm in ["T", "A", "B", "X"] %}
* arm {{ arm }}, side {{ side.tag }}: {{ arms[arm].series }} in series, {{ arms[arm].parallel }} in parallel
{%- set count = namespace(n=0) %}
{%- for string in range(arms[arm].parallel) %}
{%- for i in range(arms[arm].series) %}
{%- set count.n = count.n + 1 %}
{%- set near = side.tap if i == 0 else "n" ~ arm|lower ~ side.tag|lower ~ "_" ~ string ~ "_" ~ i %}
{%- set far = ends[arm] if i == arms[arm].series - 1 else "n" ~ arm|lower ~ side.tag|lower ~ "_" ~ string ~ "_" ~ (i + 1) %}
XR{{ arm }}_{{ side.tag }}{{ count.n }} {{ near }} {{ far }} VSS rppd w={{ unit.w }} l={{ unit.l }} b=0 m=1
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
.ends canrx_divider
