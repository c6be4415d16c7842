{% if title %}
* {{ title }}
{% endif %}
.subckt {{ name }} {{ ports | join(' ') }}
{% for line in lines %}
{{ line }}
{% endfor %}
{% for instance in instances %}
{{ instance }}
{% endfor %}
.ends {{ name }}
