# Case

Run: {{run}}. Curves: {{curves_run}}.

Load regulation: {{figure load_regulation}}.

{{corners}}

{{specification_rows}}

{{own_rows}}

Summary: {{summary}}.
