* {{ generator }}
* canrx_divider: matched input divider, {{ arms.T.series }} top segments a side
{%- if body.scheme == "islands" %}
* The pin-side T units sit on n-well islands. A p+ diode from each unit's pin-side end charges its island,
* and a ladder of rhigh units from island to island down to VSS discharges it.
{%- endif %}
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
{%- set well = "isl_" ~ side.tag|lower ~ count.n if arm == "T" and body.scheme == "islands" else "VSS" %}
XR{{ arm }}_{{ side.tag }}{{ count.n }} {{ near }} {{ far }} {{ well }} rppd w={{ unit.w }} l={{ unit.l }} b=0 m=1
{%- if well != "VSS" %}
XD{{ arm }}_{{ side.tag }}{{ count.n }} {{ far }} {{ well }} dpantenna w={{ body.diode.w }} l={{ body.diode.l }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- if body.scheme == "islands" %}
* island ladder, side {{ side.tag }}: island to island, then two units to VSS
{%- set islands = arms.T.series * arms.T.parallel %}
{%- for n in range(islands, 0, -1) %}
{%- set lower = "isl_" ~ side.tag|lower ~ (n - 1) if n > 1 else "lad_" ~ side.tag|lower %}
XRL_{{ side.tag }}{{ n }} isl_{{ side.tag|lower }}{{ n }} {{ lower }} isl_{{ side.tag|lower }}{{ n }} rhigh w={{ body.ladder.w }} l={{ body.ladder.l }} b=0 m=1
{%- endfor %}
XRL_{{ side.tag }}0 lad_{{ side.tag|lower }} VSS VSS rhigh w={{ body.ladder.w }} l={{ body.ladder.l }} b=0 m=1
{%- endif %}
{%- endfor %}
.ends canrx_divider
